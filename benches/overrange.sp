detector frames from dark to a hundred times full scale, with the sequencer, for the overrange flag and the held levels
.include circuit/channel.spice

VDD vdd 0 {vdd}

* bench control, 1 ns edges through 50 Ohm, detector mode throughout
* bench clock: a digital oscillator at 10 MHz that rises 5.7 ns into every cycle after the first. An
* analog clock source's edges each restart the time step, which cost a run three times the time
* points of the circuit's own activity. The sequencer's outputs follow each edge by the cosim's
* delay of 15 ns, at 20.7 ns into each cycle as with the analog clock, and since that delay is longer
* than the largest time step the cosim never needs a step cut back to before its own time
VCLKRATE clk_rate 0 1
ACLK clk_rate dclk clock
.model clock d_osc cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=159.48 rise_delay=1p fall_delay=1p
VRST rst_source 0 PWL(0 0 0.5u 0 0.501u {vdd})
RRST rst_source rst_n 50
CRST rst_n 0 5f
VTEST test_source 0 0
RTEST test_source test_en 50
CTEST test_en 0 5f

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim_bench.vvp"] delay=15n
ABRIDGE_IN [rst_n test_en] [drst_n dtest_en] bridge_in
ASEQ [dclk drst_n dtest_en] [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] sequencer
ABRIDGE_OUT [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] [reset_n clamp sample row startup precharge inj4 inj3 inj2 inj1 inj0 frame_in strobe] bridge_out

* channel with its detector and next stage
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p
XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
CFRAME frame 0 20f
COVR ovr 0 20f

* detector: photocurrent into IN, 1 pF and 1 GOhm to a fixed common near the virtual ground
* the photocurrent steps at cycle 2 of frames 2 to 11, inside the detector-mode reset: dark, half,
* full scale, then 1.1, 1.5, 2, 10, 60 and 100 times full scale, and dark again
VCOM detcom 0 {vdd-0.75}
CDET in detcom 1p
RDET in detcom 1g
VPHOTO detcom photo 0
IPHOTO photo in PWL(0 0 7.32u 0n 7.33u 0n 13.72u 0n 13.73u 0n 20.12u 0n 20.13u 16n 26.52u 16n 26.53u 32n 32.92u 32n 32.93u 35.2n 39.32u 35.2n 39.33u 48n 45.72u 48n 45.73u 64n 52.12u 64n 52.13u 320n 58.52u 320n 58.53u 1920n 64.92u 1920n 64.93u 3200n 71.32u 3200n 71.33u 0n)

.options klu

.control
save v(out) v(frame) v(ovr) v(in) v(xc.vref_f) i(VPHOTO)
tran 10n 78u
linearize v(out) v(frame) v(ovr) v(in) v(xc.vref_f) i(VPHOTO)
wrdata overrange.txt v(out) v(frame) v(ovr) v(in) v(xc.vref_f)
wrdata photocurrent.txt i(VPHOTO)
.endc
.end
