whole channel on transistors, a frame with no injection and a frame at full code, for the model

XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
VSTROBE strobe 0 0
CNEXT out 0 1p
CFRAME frame 0 20f

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* test-frame phases through 50 Ohm with 1 ns edges, frame 0 from t = 0
VRESET reset_source 0 PULSE(0 {vdd} {release_cycle*cycle} {edge} {edge} {(frame_cycles-release_cycle)*cycle-edge} {frame_cycles*cycle})
VCLAMP clamp_source 0 PULSE(0 {vdd} {clamp_start*cycle} {edge} {edge} {(clamp_end-clamp_start)*cycle-edge} {frame_cycles*cycle})
VSAMPLE sample_source 0 PULSE({vdd} 0 {sample_end*cycle} {edge} {edge} {(frame_cycles-sample_end)*cycle-edge} {frame_cycles*cycle})
VSTARTUP startup_source 0 PWL(0 {vdd} {frame_cycles*cycle} {vdd} {frame_cycles*cycle+edge} 0)
VINJECT inject_source 0 PULSE(0 {vdd} {(full_frame*frame_cycles+inject_start)*cycle} {edge} {edge} {(inject_end-inject_start)*cycle-edge} 1)
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RRESET reset_source reset_n 50
RCLAMP clamp_source clamp 50
RSAMPLE sample_source sample 50
RSTARTUP startup_source startup 50
RROW high_source row 50
RPRECHARGE low_source precharge 50
RINJ0 inject_source inj0 50
RINJ1 inject_source inj1 50
RINJ2 inject_source inj2 50
RINJ3 inject_source inj3 50
RINJ4 inject_source inj4 50
RFRAME low_source frame_in 50

.csparam stop_time={frames*frame_cycles*cycle}
.control
save out xc.ctia_out
tran 10n $&stop_time
set wr_singlescale
wrdata model_channel.txt v(out) v(xc.ctia_out)
.endc
.end
