row follower and clamping cds driven at the ctia output by known ramps, and forced, for the model

* the channel's blocks less the ctia, wired as in the channel, with the idle dac output on vref
XDAC vdd 0 iref vbp vbpc precharge_d inj0_d inj1_d inj2_d inj3_d inj4_d vref vref injection_dac
XBIAS vdd 0 vbp vbpc startup_d vref vref_f vpb vpc vbn vcn vovr bias
XROW vdd 0 ctia_out col row_n row_follower
XCDS vdd 0 col vref_f clamp_n sample_d sample_n out vpb vpc vbn vcn force cds
CNEXT out 0 1p

* switch drivers
XDCLAMP clamp force 0 0 vdd vdd clamp_n sky130_fd_sc_hd__nor2_1
XDSAMPN sample 0 0 vdd vdd sample_n sky130_fd_sc_hd__inv_1
XDSAMP sample_n 0 0 vdd vdd sample_d sky130_fd_sc_hd__inv_1
XDROW row 0 0 vdd vdd row_n sky130_fd_sc_hd__inv_1
XDSTART startup 0 0 vdd vdd startup_d sky130_fd_sc_hd__buf_1
XDPRECH low 0 0 vdd vdd precharge_d sky130_fd_sc_hd__buf_1
XDINJ0 low 0 0 vdd vdd inj0_d sky130_fd_sc_hd__buf_1
XDINJ1 low 0 0 vdd vdd inj1_d sky130_fd_sc_hd__buf_1
XDINJ2 low 0 0 vdd vdd inj2_d sky130_fd_sc_hd__buf_1
XDINJ3 low 0 0 vdd vdd inj3_d sky130_fd_sc_hd__buf_1
XDINJ4 low 0 0 vdd vdd inj4_d sky130_fd_sc_hd__buf_1

* wire estimates of the channel
Cw_vref vref 0 20f
Cw_vref_f vref_f 0 30f
Cw_bias_p vpb 0 30f
Cw_bias_pc vpc 0 30f
Cw_bias_n vbn 0 30f
Cw_bias_nc vcn 0 30f
Cw_clamp clamp_n 0 10f
Cw_force force 0 10f
Cw_samp sample_d 0 10f
Cw_sampn sample_n 0 10f
Cw_row row_n 0 10f
Cw_start startup_d 0 10f
Cw_prech precharge_d 0 10f
Cw_inj0 inj0_d 0 10f
Cw_inj1 inj1_d 0 10f
Cw_inj2 inj2_d 0 10f
Cw_inj3 inj3_d 0 10f
Cw_inj4 inj4_d 0 10f

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* test-frame phases through 50 Ohm with 1 ns edges, frame 0 from t = 0
VCLAMP clamp_source 0 PULSE(0 {vdd} {clamp_start*cycle} {edge} {edge} {(clamp_end-clamp_start)*cycle-edge} {frame_cycles*cycle})
VSAMPLE sample_source 0 PULSE({vdd} 0 {sample_end*cycle} {edge} {edge} {(frame_cycles-sample_end)*cycle-edge} {frame_cycles*cycle})
VSTARTUP startup_source 0 PWL(0 {vdd} {frame_cycles*cycle} {vdd} {frame_cycles*cycle+edge} 0)
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RCLAMP clamp_source clamp 50
RSAMPLE sample_source sample 50
RSTARTUP startup_source startup 50
RROW high_source row 50
RLOW low_source low 50

* the overrange comparator's output, high from the strobe to the end of the forced frame
VFORCE force_source 0 PWL(0 0 {(forced_frame*frame_cycles+strobe_start)*cycle} 0 {(forced_frame*frame_cycles+strobe_start)*cycle+edge} {vdd}
+ {(forced_frame+1)*frame_cycles*cycle} {vdd} {(forced_frame+1)*frame_cycles*cycle+edge} 0)
RFORCE force_source force 50

* ctia output as the ctia run found it: the reset level, the release step at cycle 10 and a
* ramp over the injection window, back to the reset level at the next reset. The ramp of frame
* 1 + n moves the output by n quarters of the full-code move, and the forced frame by the whole of it
VLEVEL level0 0 {reset_level}
VRELEASE level1 level0 PULSE(0 {release_step} {release_cycle*cycle} {edge} {edge} {(frame_cycles-release_cycle)*cycle-edge} {frame_cycles*cycle})
VRAMP ramp 0 PULSE(0 1 {inject_start*cycle} {(inject_end-inject_start)*cycle} {10*edge} {(frame_cycles-inject_end)*cycle-10*edge} {frame_cycles*cycle})
VSCALE scale 0 PWL(0 0 {(2*frame_cycles+4)*cycle} 0 {(2*frame_cycles+4)*cycle+edge} {full_move/4}
+ {(3*frame_cycles+4)*cycle} {full_move/4} {(3*frame_cycles+4)*cycle+edge} {full_move/2}
+ {(4*frame_cycles+4)*cycle} {full_move/2} {(4*frame_cycles+4)*cycle+edge} {3*full_move/4}
+ {(5*frame_cycles+4)*cycle} {3*full_move/4} {(5*frame_cycles+4)*cycle+edge} {full_move})
BRAMP level3 level1 v = v(ramp) * v(scale)
RCTIA level3 ctia_out 1k

.csparam stop_time={frames*frame_cycles*cycle}
.control
save out
tran 10n $&stop_time
set wr_singlescale
wrdata model_chain.txt v(out)
.endc
.end
