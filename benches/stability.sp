ctia loop gain in reset and integration with its next stage, with and without the detector

* the channel as circuit/channel.spice wires it, with the ctia feedback plate brought out as FB
.subckt channel_loop VDD IREF IN OUT FB RESET_SOURCE CLAMP_SOURCE SAMPLE_SOURCE ROW_SOURCE LOW_SOURCE
XDAC VDD 0 IREF VBP VBPC PRECHARGE_D INJ0_D INJ1_D INJ2_D INJ3_D INJ4_D IN VREF injection_dac
XBIAS VDD 0 VBP VBPC STARTUP_D VREF VREF_F VPB VPC VBN VCN VOVR bias
XCTIA VDD 0 IN OUT FB VREF_F RST_N VPB VPC VBN VCN ctia
XROW VDD 0 OUT COL ROW_N row_follower
XCDS VDD 0 COL VREF_F CLAMP_N SAMPLE_D SAMPLE_N CDS_OUT VPB VPC VBN VCN FORCE cds
XOVR VDD 0 OUT VOVR LOW FORCE OVR overrange
CNEXT CDS_OUT 0 1p

* sequencer levels through 50 Ohm
RRESET RESET_SOURCE RESET_N 50
RCLAMP CLAMP_SOURCE CLAMP 50
RSAMPLE SAMPLE_SOURCE SAMPLE 50
RROW ROW_SOURCE ROW 50
RLOW LOW_SOURCE LOW 50

* switch drivers
XDRST RESET_N 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_1
XDCLAMP CLAMP FORCE 0 0 VDD VDD CLAMP_N sky130_fd_sc_hd__nor2_1
XDSAMPN SAMPLE 0 0 VDD VDD SAMPLE_N sky130_fd_sc_hd__inv_1
XDSAMP SAMPLE_N 0 0 VDD VDD SAMPLE_D sky130_fd_sc_hd__inv_1
XDROW ROW 0 0 VDD VDD ROW_N sky130_fd_sc_hd__inv_1
XDSTART LOW 0 0 VDD VDD STARTUP_D sky130_fd_sc_hd__buf_1
XDPRECH LOW 0 0 VDD VDD PRECHARGE_D sky130_fd_sc_hd__buf_1
XDINJ0 LOW 0 0 VDD VDD INJ0_D sky130_fd_sc_hd__buf_1
XDINJ1 LOW 0 0 VDD VDD INJ1_D sky130_fd_sc_hd__buf_1
XDINJ2 LOW 0 0 VDD VDD INJ2_D sky130_fd_sc_hd__buf_1
XDINJ3 LOW 0 0 VDD VDD INJ3_D sky130_fd_sc_hd__buf_1
XDINJ4 LOW 0 0 VDD VDD INJ4_D sky130_fd_sc_hd__buf_1

* wire estimates
Cw_in IN 0 20f
Cw_vref VREF 0 20f
Cw_vref_f VREF_F 0 30f
Cw_bias_p VPB 0 30f
Cw_bias_pc VPC 0 30f
Cw_bias_n VBN 0 30f
Cw_bias_nc VCN 0 30f
Cw_vovr VOVR 0 20f
Cw_rst RST_N 0 10f
Cw_clamp CLAMP_N 0 10f
Cw_samp SAMPLE_D 0 10f
Cw_sampn SAMPLE_N 0 10f
Cw_row ROW_N 0 10f
Cw_start STARTUP_D 0 10f
Cw_prech PRECHARGE_D 0 10f
Cw_inj0 INJ0_D 0 10f
Cw_inj1 INJ1_D 0 10f
Cw_inj2 INJ2_D 0 10f
Cw_inj3 INJ3_D 0 10f
Cw_inj4 INJ4_D 0 10f

* holds the integrating state at dc, corner near 1 Hz, noiseless
RHOLD IN FB 1g noisy=0
.ends channel_loop

.subckt detector IN COMMON
CDET IN COMMON 1p
RDET IN COMMON 1g
.ends detector

VDD vdd 0 {vdd}
VRESET reset_source 0 {vdd}
VCLAMP clamp_source 0 0
VSAMPLE sample_source 0 {vdd}
VROW row_source 0 {vdd}
VLOW low_source 0 0

* detector common, set to the VREF_F of the operating point before each analysis
VCOMMON detcom 0 0.8

* middlebrook loop probe between OUT and FB, one copy for voltage and one for current injection
* each copy has its own bench reference, 1 uA with 100 MOhm and 2 pF

* without the detector
IREF_NV iref_nv 0 1u
RREF_NV iref_nv 0 100meg
CREF_NV iref_nv 0 2p
XNV vdd iref_nv in_nv out_nv fb_nv reset_source clamp_source sample_source row_source low_source channel_loop
VPROBE_NV fb_nv out_nv dc 0 ac 1
IPROBE_NV 0 out_nv dc 0 ac 0
IREF_NC iref_nc 0 1u
RREF_NC iref_nc 0 100meg
CREF_NC iref_nc 0 2p
XNC vdd iref_nc in_nc out_nc fb_nc reset_source clamp_source sample_source row_source low_source channel_loop
VPROBE_NC fb_nc out_nc dc 0 ac 0
IPROBE_NC 0 out_nc dc 0 ac 1

* with the detector
IREF_DV iref_dv 0 1u
RREF_DV iref_dv 0 100meg
CREF_DV iref_dv 0 2p
XDV vdd iref_dv in_dv out_dv fb_dv reset_source clamp_source sample_source row_source low_source channel_loop
XDETECTOR_DV in_dv detcom detector
VPROBE_DV fb_dv out_dv dc 0 ac 1
IPROBE_DV 0 out_dv dc 0 ac 0
IREF_DC iref_dc 0 1u
RREF_DC iref_dc 0 100meg
CREF_DC iref_dc 0 2p
XDC vdd iref_dc in_dc out_dc fb_dc reset_source clamp_source sample_source row_source low_source channel_loop
XDETECTOR_DC in_dc detcom detector
VPROBE_DC fb_dc out_dc dc 0 ac 0
IPROBE_DC 0 out_dc dc 0 ac 1

.control
set noaskquit

* loop gain from the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
* the sweep starts at 1 mHz, far below the 1 GOhm hold corners, so its first point carries the dc
* phase of the loop. The crossover phase is taken against it and wrapped into (-360, 0], so the
* margin lies in (-180, 180] and a loop with more than 180 deg of lag reads negative.

* integration, reset switch off, clamp open, sample closed
op
let supply_v = v(vdd)
set supply = "$&supply_v"
let vref_f_integrate_v = v(xnv.vref_f)
print vref_f_integrate_v
alter vcommon dc = vref_f_integrate_v
ac dec 40 1m 1g

let tv = -v(out_nv)/v(fb_nv)
let iload = -i(vprobe_nc)
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopreal = real(loop)
let loopimag = imag(loop)
meas ac ugf_integrate_nodet_hz when loopmag=1 fall=1
meas ac real_integrate_nodet find loopreal when loopmag=1 fall=1
meas ac imag_integrate_nodet find loopimag when loopmag=1 fall=1
let lag_deg = 180/pi*ph((real_integrate_nodet + j(imag_integrate_nodet))/loop[0])
if lag_deg > 0
  let lag_deg = lag_deg - 360
end
let pm_integrate_nodet_deg = 180 + lag_deg
let dc_phase_integrate_nodet_deg = 180/pi*ph(loop[0])
let gain_integrate_nodet_db = db(loopmag[0])

let tv = -v(out_dv)/v(fb_dv)
let iload = -i(vprobe_dc)
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopreal = real(loop)
let loopimag = imag(loop)
meas ac ugf_integrate_det_hz when loopmag=1 fall=1
meas ac real_integrate_det find loopreal when loopmag=1 fall=1
meas ac imag_integrate_det find loopimag when loopmag=1 fall=1
let lag_deg = 180/pi*ph((real_integrate_det + j(imag_integrate_det))/loop[0])
if lag_deg > 0
  let lag_deg = lag_deg - 360
end
let pm_integrate_det_deg = 180 + lag_deg
let dc_phase_integrate_det_deg = 180/pi*ph(loop[0])

let pm_integrate_deg = pm_integrate_nodet_deg
if pm_integrate_det_deg < pm_integrate_nodet_deg
  let pm_integrate_deg = pm_integrate_det_deg
end
print dc_phase_integrate_nodet_deg dc_phase_integrate_det_deg gain_integrate_nodet_db
print pm_integrate_nodet_deg pm_integrate_det_deg pm_integrate_deg

* reset, the last reset cycles with the clamp closed
alter vreset dc=0
alter vclamp dc = $supply
op
let vref_f_reset_v = v(xnv.vref_f)
print vref_f_reset_v
alter vcommon dc = vref_f_reset_v
ac dec 40 1m 1g

let tv = -v(out_nv)/v(fb_nv)
let iload = -i(vprobe_nc)
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopreal = real(loop)
let loopimag = imag(loop)
meas ac ugf_reset_nodet_hz when loopmag=1 fall=1
meas ac real_reset_nodet find loopreal when loopmag=1 fall=1
meas ac imag_reset_nodet find loopimag when loopmag=1 fall=1
let lag_deg = 180/pi*ph((real_reset_nodet + j(imag_reset_nodet))/loop[0])
if lag_deg > 0
  let lag_deg = lag_deg - 360
end
let pm_reset_nodet_deg = 180 + lag_deg
let dc_phase_reset_nodet_deg = 180/pi*ph(loop[0])
let ota_gain_db = db(loopmag[0])

let tv = -v(out_dv)/v(fb_dv)
let iload = -i(vprobe_dc)
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopreal = real(loop)
let loopimag = imag(loop)
meas ac ugf_reset_det_hz when loopmag=1 fall=1
meas ac real_reset_det find loopreal when loopmag=1 fall=1
meas ac imag_reset_det find loopimag when loopmag=1 fall=1
let lag_deg = 180/pi*ph((real_reset_det + j(imag_reset_det))/loop[0])
if lag_deg > 0
  let lag_deg = lag_deg - 360
end
let pm_reset_det_deg = 180 + lag_deg
let dc_phase_reset_det_deg = 180/pi*ph(loop[0])

let pm_reset_deg = pm_reset_nodet_deg
if pm_reset_det_deg < pm_reset_nodet_deg
  let pm_reset_deg = pm_reset_det_deg
end
print dc_phase_reset_nodet_deg dc_phase_reset_det_deg ota_gain_db
print pm_reset_nodet_deg pm_reset_det_deg pm_reset_deg
.endc
.end
