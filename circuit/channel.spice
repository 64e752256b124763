* column readout channel: injection dac, bias, ctia, row follower, cds, overrange comparator and the kit drivers of every switch gate
.subckt channel VDD VSS IREF IN OUT RESET_N CLAMP SAMPLE ROW STARTUP PRECHARGE INJ0 INJ1 INJ2 INJ3 INJ4 FRAME_IN FRAME STROBE OVR

* analog blocks
XDAC VDD VSS IREF VBP VBPC PRECHARGE_D INJ0_D INJ1_D INJ2_D INJ3_D INJ4_D IN VREF injection_dac
XBIAS VDD VSS VBP VBPC STARTUP_D VREF VREF_F VPB VPC VBN VCN VOVR bias
XCTIA VDD VSS IN CTIA_OUT CTIA_OUT VREF_F RST_N VPB VPC VBN VCN ctia
XROW VDD VSS CTIA_OUT COL ROW_N row_follower
XCDS VDD VSS COL VREF_F CLAMP_N SAMPLE_D SAMPLE_N OUT VPB VPC VBN VCN FORCE cds
XOVR VDD VSS CTIA_OUT VOVR STROBE_D FORCE OVR_CELL overrange

* switch drivers
XDRST RESET_N VSS VSS VDD VDD RST_N sky130_fd_sc_hd__buf_1
XDCLAMP CLAMP FORCE VSS VSS VDD VDD CLAMP_N sky130_fd_sc_hd__nor2_1
XDSAMPN SAMPLE VSS VSS VDD VDD SAMPLE_N sky130_fd_sc_hd__inv_1
XDSAMP SAMPLE_N VSS VSS VDD VDD SAMPLE_D sky130_fd_sc_hd__inv_1
XDROW ROW VSS VSS VDD VDD ROW_N sky130_fd_sc_hd__inv_1
XDSTART STARTUP VSS VSS VDD VDD STARTUP_D sky130_fd_sc_hd__buf_1
XDPRECH PRECHARGE VSS VSS VDD VDD PRECHARGE_D sky130_fd_sc_hd__buf_1
XDINJ0 INJ0 VSS VSS VDD VDD INJ0_D sky130_fd_sc_hd__buf_1
XDINJ1 INJ1 VSS VSS VDD VDD INJ1_D sky130_fd_sc_hd__buf_1
XDINJ2 INJ2 VSS VSS VDD VDD INJ2_D sky130_fd_sc_hd__buf_1
XDINJ3 INJ3 VSS VSS VDD VDD INJ3_D sky130_fd_sc_hd__buf_1
XDINJ4 INJ4 VSS VSS VDD VDD INJ4_D sky130_fd_sc_hd__buf_1
XDFRAME FRAME_IN VSS VSS VDD VDD FRAME sky130_fd_sc_hd__buf_1
XDSTROBE STROBE VSS VSS VDD VDD STROBE_D sky130_fd_sc_hd__buf_1
XDOVR OVR_CELL VSS VSS VDD VDD OVR sky130_fd_sc_hd__buf_1

* wire estimates
* the strip draws CTIA_OUT, COL and every rail inside its cells; these are the runs from the DAC
* and the detector pad to IN, and from the bias block and the drivers to the strip
Cw_in IN VSS 20f
Cw_vref VREF VSS 20f
Cw_vref_f VREF_F VSS 30f
Cw_bias_p VPB VSS 30f
Cw_bias_pc VPC VSS 30f
Cw_bias_n VBN VSS 30f
Cw_bias_nc VCN VSS 30f
Cw_rst RST_N VSS 10f
Cw_clamp CLAMP_N VSS 10f
Cw_samp SAMPLE_D VSS 10f
Cw_sampn SAMPLE_N VSS 10f
Cw_row ROW_N VSS 10f
Cw_start STARTUP_D VSS 10f
Cw_prech PRECHARGE_D VSS 10f
Cw_inj0 INJ0_D VSS 10f
Cw_inj1 INJ1_D VSS 10f
Cw_inj2 INJ2_D VSS 10f
Cw_inj3 INJ3_D VSS 10f
Cw_inj4 INJ4_D VSS 10f
Cw_strobe STROBE_D VSS 10f
Cw_vovr VOVR VSS 20f
.ends channel
