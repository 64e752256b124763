overrange comparator strobed on a slow ramp of the ctia output through its threshold, for the model

* the bias block with the idle dac that feeds it, and the comparator with its kit drivers, as in
* the channel
XDAC vdd 0 iref vbp vbpc low_d low_d low_d low_d low_d low_d vref vref injection_dac
XBIAS vdd 0 vbp vbpc low_d vref vref_f vpb vpc vbn vcn vovr bias
XOVR vdd 0 ctia_out vovr strobe_d force ovr_cell overrange
XDLOW low 0 0 vdd vdd low_d sky130_fd_sc_hd__buf_1
XDSTROBE strobe 0 0 vdd vdd strobe_d sky130_fd_sc_hd__buf_1
XDOVR ovr_cell 0 0 vdd vdd ovr sky130_fd_sc_hd__buf_1
XDCLAMP low force 0 0 vdd vdd clamp_n sky130_fd_sc_hd__nor2_1
COVR ovr 0 20f

* wire estimates and loads of the channel, with the ctia's 6 pF on its output
Cw_vref vref 0 20f
Cw_vref_f vref_f 0 30f
Cw_strobe strobe_d 0 10f
Cw_vovr vovr 0 20f
Cw_force force 0 10f
CFORCE force 0 5f ; the cds's two force switches
CCTIA ctia_out 0 6p

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p
VLOW low_source 0 0
RLOW low_source low 50

* the strobe of every test frame from trip_start, high over its last cycles
VSTROBE strobe_source 0 PULSE(0 {vdd} {trip_start} {edge} {edge} {(frame_cycles-strobe_start)*cycle-edge} {frame_cycles*cycle})
RSTROBE strobe_source strobe 50

* ctia output from trip_span above the threshold down to trip_span below it over strobe_count
* frames, moved to the threshold once the operating point is known
VLEVEL level 0 {vdd/8}
VRAMP ramp level PWL(0 {trip_span} {trip_start} {trip_span} {trip_start+strobe_count*frame_cycles*cycle} {-trip_span})
RCTIA ramp ctia_out 1k

.csparam stop_time={trip_start+strobe_count*frame_cycles*cycle}
.control
op
let threshold = v(vovr)
alter VLEVEL dc = $&threshold
save ctia_out strobe ovr vdd
tran 50n $&stop_time
let flag = v(ovr) / v(vdd)
let strobe_level = v(strobe) / v(vdd)
set wr_singlescale
wrdata model_trip.txt v(ctia_out) strobe_level flag
.endc
.end
