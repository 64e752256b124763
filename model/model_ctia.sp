ctia with its row follower and cds load on known bench currents, on each dac cell and held by its anti-blooming clamp, for the model

* the whole channel, so the ctia sees its own bias, load and drivers
XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
CFRAME frame 0 20f
COVR ovr 0 20f

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* test-frame phases through 50 Ohm with 1 ns edges, frame 0 from t = 0, and no reset from the
* release of clamp_frame on
.param hold={(clamp_frame*frame_cycles+release_cycle)*cycle}
VRESET reset_pulse 0 PULSE(0 {vdd} {release_cycle*cycle} {edge} {edge} {(frame_cycles-release_cycle)*cycle-edge} {frame_cycles*cycle})
VCLAMP clamp_source 0 PULSE(0 {vdd} {clamp_start*cycle} {edge} {edge} {(clamp_end-clamp_start)*cycle-edge} {frame_cycles*cycle})
VSAMPLE sample_source 0 PULSE({vdd} 0 {sample_end*cycle} {edge} {edge} {(frame_cycles-sample_end)*cycle-edge} {frame_cycles*cycle})
VHOLD reset_hold 0 PWL(0 0 {hold} 0 {hold+edge} {vdd})
BRESET reset_source 0 v = max(v(reset_pulse), v(reset_hold))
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

* cell k injects alone in frame cell_frame + k and over the background current in frame
* background_frame + 1 + k
.param window={(inject_end-inject_start)*cycle-edge}
.param alone={(cell_frame*frame_cycles+inject_start)*cycle}
.param over={((background_frame+1)*frame_cycles+inject_start)*cycle}
.param step={frame_cycles*cycle}
VINJ0 inj0_source 0 PWL(0 0 {alone} 0 {alone+edge} {vdd} {alone+window} {vdd} {alone+window+edge} 0
+ {over} 0 {over+edge} {vdd} {over+window} {vdd} {over+window+edge} 0)
VINJ1 inj1_source 0 PWL(0 0 {alone+step} 0 {alone+step+edge} {vdd} {alone+step+window} {vdd} {alone+step+window+edge} 0
+ {over+step} 0 {over+step+edge} {vdd} {over+step+window} {vdd} {over+step+window+edge} 0)
VINJ2 inj2_source 0 PWL(0 0 {alone+2*step} 0 {alone+2*step+edge} {vdd} {alone+2*step+window} {vdd} {alone+2*step+window+edge} 0
+ {over+2*step} 0 {over+2*step+edge} {vdd} {over+2*step+window} {vdd} {over+2*step+window+edge} 0)
VINJ3 inj3_source 0 PWL(0 0 {alone+3*step} 0 {alone+3*step+edge} {vdd} {alone+3*step+window} {vdd} {alone+3*step+window+edge} 0
+ {over+3*step} 0 {over+3*step+edge} {vdd} {over+3*step+window} {vdd} {over+3*step+window+edge} 0)
VINJ4 inj4_source 0 PWL(0 0 {alone+4*step} 0 {alone+4*step+edge} {vdd} {alone+4*step+window} {vdd} {alone+4*step+window+edge} 0
+ {over+4*step} 0 {over+4*step+edge} {vdd} {over+4*step+window} {vdd} {over+4*step+window+edge} 0)
RINJ0 inj0_source inj0 50
RINJ1 inj1_source inj1 50
RINJ2 inj2_source inj2 50
RINJ3 inj3_source inj3 50
RINJ4 inj4_source inj4 50

* bench currents into IN with 1 GOhm and 20 fF of source impedance to a copy of the
* virtual-ground level: over the injection window the bench current in the lit frame, a lower
* and a higher current in the two transfer frames and the background current alone and under
* each cell, then the clamp's low current from the release of clamp_frame and its high current
* from the start of clamp_frame + 2
EVF vf_copy 0 xc.vref_f 0 1
ILIT vf_copy source PULSE(0 {bench_current} {(lit_frame*frame_cycles+inject_start)*cycle} {edge} {edge} {window} 1)
ILOWER vf_copy source PULSE(0 {transfer_low_current} {(transfer_frame*frame_cycles+inject_start)*cycle} {edge} {edge} {window} 1)
IHIGHER vf_copy source PULSE(0 {transfer_high_current} {((transfer_frame+1)*frame_cycles+inject_start)*cycle} {edge} {edge} {window} 1)
VBACKWINDOW back_window 0 PULSE(0 1 {(background_frame*frame_cycles+inject_start)*cycle} {edge} {edge} {window} {step})
VBACKSPAN back_span 0 PWL(0 1 {(background_frame+6)*step} 1 {(background_frame+6)*step+edge} 0)
BBACK vf_copy source i = {background_current} * v(back_window) * v(back_span)
ICLAMP vf_copy source PWL(0 0 {hold} 0 {hold+edge} {clamp_low_current}
+ {(clamp_frame+2)*step} {clamp_low_current} {(clamp_frame+2)*step+edge} {clamp_high_current})
RSOURCE source vf_copy 1g
CSOURCE source vf_copy 20f
VSENSE source in 0

.csparam stop_time={frames*frame_cycles*cycle}
.control
save xc.ctia_out in out vsense#branch
tran 10n $&stop_time
set wr_singlescale
wrdata model_ctia.txt v(xc.ctia_out) i(VSENSE) v(in) v(out)
.endc
.end
