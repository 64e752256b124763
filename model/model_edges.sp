injection dac cells steered alone and in pairs into a source at the virtual-ground level, for the model

* dac, the bias block that sets the dump level and the kit drivers, as in the channel
XDAC vdd 0 iref vbp vbpc precharge_d inj0_d inj1_d inj2_d inj3_d inj4_d out vref injection_dac
XBIAS vdd 0 vbp vbpc startup_d vref vref_f vpb vpc vbn vcn vovr bias
XDSTART low 0 0 vdd vdd startup_d sky130_fd_sc_hd__buf_1
XDPRECH low 0 0 vdd vdd precharge_d sky130_fd_sc_hd__buf_1
XDINJ0 inj0 0 0 vdd vdd inj0_d sky130_fd_sc_hd__buf_1
XDINJ1 inj1 0 0 vdd vdd inj1_d sky130_fd_sc_hd__buf_1
XDINJ2 inj2 0 0 vdd vdd inj2_d sky130_fd_sc_hd__buf_1
XDINJ3 inj3 0 0 vdd vdd inj3_d sky130_fd_sc_hd__buf_1
XDINJ4 inj4 0 0 vdd vdd inj4_d sky130_fd_sc_hd__buf_1

* wire estimates of the channel
Cw_vref vref 0 20f
Cw_vref_f vref_f 0 30f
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

* virtual ground, moved to the dump level once the operating point is known
VOUT out 0 {vdd-0.8}

* cell k takes the injection window of frame 1 + k alone, and the windows of frames 6 to 15
* with each other cell in turn (cells 0 and 1 in frame 6 to cells 3 and 4 in frame 15), through
* 50 Ohm with 1 ns edges
.param window={(inject_end-inject_start)*cycle-edge}
.param start1={(1*frame_cycles+inject_start)*cycle}
.param start2={(2*frame_cycles+inject_start)*cycle}
.param start3={(3*frame_cycles+inject_start)*cycle}
.param start4={(4*frame_cycles+inject_start)*cycle}
.param start5={(5*frame_cycles+inject_start)*cycle}
.param start6={(6*frame_cycles+inject_start)*cycle}
.param start7={(7*frame_cycles+inject_start)*cycle}
.param start8={(8*frame_cycles+inject_start)*cycle}
.param start9={(9*frame_cycles+inject_start)*cycle}
.param start10={(10*frame_cycles+inject_start)*cycle}
.param start11={(11*frame_cycles+inject_start)*cycle}
.param start12={(12*frame_cycles+inject_start)*cycle}
.param start13={(13*frame_cycles+inject_start)*cycle}
.param start14={(14*frame_cycles+inject_start)*cycle}
.param start15={(15*frame_cycles+inject_start)*cycle}
VLOW low_source 0 0
RLOW low_source low 50
VINJ0 inj0_source 0 PWL(0 0
+ {start1} 0 {start1+edge} {vdd} {start1+window} {vdd} {start1+window+edge} 0
+ {start6} 0 {start6+edge} {vdd} {start6+window} {vdd} {start6+window+edge} 0
+ {start7} 0 {start7+edge} {vdd} {start7+window} {vdd} {start7+window+edge} 0
+ {start8} 0 {start8+edge} {vdd} {start8+window} {vdd} {start8+window+edge} 0
+ {start9} 0 {start9+edge} {vdd} {start9+window} {vdd} {start9+window+edge} 0)
VINJ1 inj1_source 0 PWL(0 0
+ {start2} 0 {start2+edge} {vdd} {start2+window} {vdd} {start2+window+edge} 0
+ {start6} 0 {start6+edge} {vdd} {start6+window} {vdd} {start6+window+edge} 0
+ {start10} 0 {start10+edge} {vdd} {start10+window} {vdd} {start10+window+edge} 0
+ {start11} 0 {start11+edge} {vdd} {start11+window} {vdd} {start11+window+edge} 0
+ {start12} 0 {start12+edge} {vdd} {start12+window} {vdd} {start12+window+edge} 0)
VINJ2 inj2_source 0 PWL(0 0
+ {start3} 0 {start3+edge} {vdd} {start3+window} {vdd} {start3+window+edge} 0
+ {start7} 0 {start7+edge} {vdd} {start7+window} {vdd} {start7+window+edge} 0
+ {start10} 0 {start10+edge} {vdd} {start10+window} {vdd} {start10+window+edge} 0
+ {start13} 0 {start13+edge} {vdd} {start13+window} {vdd} {start13+window+edge} 0
+ {start14} 0 {start14+edge} {vdd} {start14+window} {vdd} {start14+window+edge} 0)
VINJ3 inj3_source 0 PWL(0 0
+ {start4} 0 {start4+edge} {vdd} {start4+window} {vdd} {start4+window+edge} 0
+ {start8} 0 {start8+edge} {vdd} {start8+window} {vdd} {start8+window+edge} 0
+ {start11} 0 {start11+edge} {vdd} {start11+window} {vdd} {start11+window+edge} 0
+ {start13} 0 {start13+edge} {vdd} {start13+window} {vdd} {start13+window+edge} 0
+ {start15} 0 {start15+edge} {vdd} {start15+window} {vdd} {start15+window+edge} 0)
VINJ4 inj4_source 0 PWL(0 0
+ {start5} 0 {start5+edge} {vdd} {start5+window} {vdd} {start5+window+edge} 0
+ {start9} 0 {start9+edge} {vdd} {start9+window} {vdd} {start9+window+edge} 0
+ {start12} 0 {start12+edge} {vdd} {start12+window} {vdd} {start12+window+edge} 0
+ {start14} 0 {start14+edge} {vdd} {start14+window} {vdd} {start14+window+edge} 0
+ {start15} 0 {start15+edge} {vdd} {start15+window} {vdd} {start15+window+edge} 0)
RINJ0 inj0_source inj0 50
RINJ1 inj1_source inj1 50
RINJ2 inj2_source inj2 50
RINJ3 inj3_source inj3 50
RINJ4 inj4_source inj4 50

.csparam stop_time={frames*frame_cycles*cycle}
.control
* gmin drops to 1e-15 as in the dc run of the cells. the edge charges are tenths of a fC on
* currents of 2 to 32 nA, and at the default reltol of 1e-3 they moved by up to 0.3 fC with the
* time step, so the transient takes reltol 1e-5. the operating point keeps the default, because
* at 1e-5 it failed at ss_cold and fell back to a transient that left the cells unsettled
option gmin=1e-15
op
let ground_level = v(vref)
alter VOUT dc = $&ground_level
option reltol=1e-5
save vout#branch
tran 2n $&stop_time
set wr_singlescale
wrdata model_edges.txt i(VOUT)
.endc
.end
