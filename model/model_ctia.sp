ctia with its row follower and cds load integrating a known bench current, for the model

* the whole channel with every dac cell diverted, so the ctia sees its own bias, load and drivers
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
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RRESET reset_source reset_n 50
RCLAMP clamp_source clamp 50
RSAMPLE sample_source sample 50
RSTARTUP startup_source startup 50
RROW high_source row 50
RPRECHARGE low_source precharge 50
RINJ0 low_source inj0 50
RINJ1 low_source inj1 50
RINJ2 low_source inj2 50
RINJ3 low_source inj3 50
RINJ4 low_source inj4 50
RFRAME low_source frame_in 50

* bench current into IN during the injection window of the lit frame, with 1 GOhm and 20 fF
* of source impedance to a copy of the virtual-ground level
EVF vf_copy 0 xc.vref_f 0 1
ISOURCE vf_copy source PULSE(0 {bench_current} {(lit_frame*frame_cycles+inject_start)*cycle} {edge} {edge} {(inject_end-inject_start)*cycle-edge} 1)
RSOURCE source vf_copy 1g
CSOURCE source vf_copy 20f
VSENSE source in 0

.csparam stop_time={frames*frame_cycles*cycle}
.control
save xc.ctia_out vsense#branch
tran 10n $&stop_time
set wr_singlescale
wrdata model_ctia.txt v(xc.ctia_out) i(VSENSE)
.endc
.end
