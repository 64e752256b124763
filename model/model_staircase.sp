whole channel on transistors over the test frames as the sequencer gives them, for the model

XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
CFRAME frame 0 20f
COVR ovr 0 20f

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* test-frame phases through 50 Ohm with 1 ns edges, frame 0 from t = 0. The overrange frame
* follows code 15 and keeps the ctia out of reset until its cycle overrange_reset, which a source
* in series with the periodic reset gives: it adds vdd over the frame's usual reset and takes vdd
* off from that cycle, its edges on those of the periodic reset so the sum does not glitch. The
* frame after it clamps from cycle 0, which a second source adds to the periodic clamp
.param over={overrange_frame*frame_cycles*cycle}
VRESETSHIFT reset_source reset_pulse PWL(0 0 {over} 0 {over+edge} {vdd} {over+release_cycle*cycle} {vdd}
+ {over+release_cycle*cycle+edge} 0 {over+overrange_reset*cycle} 0 {over+overrange_reset*cycle+edge} {-vdd}
+ {over+frame_cycles*cycle} {-vdd} {over+frame_cycles*cycle+edge} 0)
VRESET reset_pulse 0 PULSE(0 {vdd} {release_cycle*cycle} {edge} {edge} {(frame_cycles-release_cycle)*cycle-edge} {frame_cycles*cycle})
VCLAMPSHIFT clamp_source clamp_pulse PWL(0 0 {over+frame_cycles*cycle} 0 {over+frame_cycles*cycle+edge} {vdd}
+ {over+(frame_cycles+clamp_start)*cycle} {vdd} {over+(frame_cycles+clamp_start)*cycle+edge} 0)
VCLAMP clamp_pulse 0 PULSE(0 {vdd} {clamp_start*cycle} {edge} {edge} {(clamp_end-clamp_start)*cycle-edge} {frame_cycles*cycle})
VSAMPLE sample_source 0 PULSE({vdd} 0 {sample_end*cycle} {edge} {edge} {(frame_cycles-sample_end)*cycle-edge} {frame_cycles*cycle})
VSTROBE strobe_source 0 PULSE(0 {vdd} {strobe_start*cycle} {edge} {edge} {(frame_cycles-strobe_start)*cycle-edge} {frame_cycles*cycle})
VSTARTUP startup_source 0 PWL(0 {vdd} {frame_cycles*cycle} {vdd} {frame_cycles*cycle+edge} 0)
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RRESET reset_source reset_n 50
RCLAMP clamp_source clamp 50
RSAMPLE sample_source sample 50
RSTROBE strobe_source strobe 50
RSTARTUP startup_source startup 50
RROW high_source row 50
RPRECHARGE low_source precharge 50
RFRAME low_source frame_in 50

* injection window of every code frame, and for each code bit a gate that is high in the code
* frames whose code has that bit set; the gates switch at frame starts, outside the window. Every
* cell injects again from cycle 54 of the code-15 frame to the end of the overrange frame
VWINDOW window 0 PULSE(0 1 {(first_code_frame*frame_cycles+inject_start)*cycle} {edge} {edge} {(inject_end-inject_start)*cycle-edge} {frame_cycles*cycle})
VBIT0 bit0 0 PULSE(0 1 {(first_code_frame+1)*frame_cycles*cycle} {edge} {edge} {frame_cycles*cycle-edge} {2*frame_cycles*cycle})
VBIT1 bit1 0 PULSE(0 1 {(first_code_frame+2)*frame_cycles*cycle} {edge} {edge} {2*frame_cycles*cycle-edge} {4*frame_cycles*cycle})
VBIT2 bit2 0 PULSE(0 1 {(first_code_frame+4)*frame_cycles*cycle} {edge} {edge} {4*frame_cycles*cycle-edge} {8*frame_cycles*cycle})
VBIT3 bit3 0 PULSE(0 1 {(first_code_frame+8)*frame_cycles*cycle} {edge} {edge} {8*frame_cycles*cycle-edge} {16*frame_cycles*cycle})
VCODES codes 0 PWL(0 1 {over} 1 {over+edge} 0)
VLATE late 0 PWL(0 0 {over-(frame_cycles-late_inject)*cycle} 0 {over-(frame_cycles-late_inject)*cycle+edge} 1
+ {over+frame_cycles*cycle} 1 {over+frame_cycles*cycle+edge} 0)
BINJ0 inj0_source 0 v = {vdd} * max(v(window), v(late))
BINJ1 inj1_source 0 v = {vdd} * max(v(window) * v(bit0) * v(codes), v(late))
BINJ2 inj2_source 0 v = {vdd} * max(v(window) * v(bit1) * v(codes), v(late))
BINJ3 inj3_source 0 v = {vdd} * max(v(window) * v(bit2) * v(codes), v(late))
BINJ4 inj4_source 0 v = {vdd} * max(v(window) * v(bit3) * v(codes), v(late))
RINJ0 inj0_source inj0 50
RINJ1 inj1_source inj1 50
RINJ2 inj2_source inj2 50
RINJ3 inj3_source inj3 50
RINJ4 inj4_source inj4 50

.csparam stop_time={frames*frame_cycles*cycle}
.control
save out xc.ctia_out in ovr vdd
tran 10n $&stop_time
let flag = v(ovr) / v(vdd)
set wr_singlescale
wrdata model_staircase.txt v(out) v(xc.ctia_out) v(in) flag
.endc
.end
