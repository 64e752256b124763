detector-mode frames of a channel with its detector against the test staircase of a bare channel on the same sequencer
.include circuit/channel.spice

VDD vdd 0 {vdd}

* bench control, 1 ns edges through 50 Ohm
* test_en falls in frame 16, so frames 1 to 16 are test frames (codes 0 to 15) and frames 17 to 23 detector frames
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
VTEST test_source 0 PWL(0 {vdd} 106u {vdd} 106.001u 0)
RTEST test_source test_en 50
CTEST test_en 0 5f

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim_bench.vvp"] delay=15n
ABRIDGE_IN [rst_n test_en] [drst_n dtest_en] bridge_in
ASEQ [dclk drst_n dtest_en] [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] sequencer
ABRIDGE_OUT [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] [reset_n clamp sample row startup precharge inj4 inj3 inj2 inj1 inj0 frame_in strobe] bridge_out

* channel with the detector
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p
XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
CFRAME frame 0 20f

* bare channel on the same sequencer lines, as the tester meets it before a detector is bonded
IREFB irefb 0 1u
RREFB irefb 0 100meg
CREFB irefb 0 2p
XB vdd 0 irefb bare_in bare_out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in bare_frame strobe bare_ovr channel
CNEXTB bare_out 0 1p
CFRAMEB bare_frame 0 20f

* detector: photocurrent into IN, 1 pF and 1 GOhm to its common
* the photocurrent steps inside the reset of frames 18 to 23: full scale, twice and ten times full scale,
* dark, full scale, sixty times full scale
* the common sits on a fixed bench level near the virtual ground, so VREF_F's noise and drift are not
* copied onto it; the 1 GOhm shunt then carries a constant fraction of a nanoampere at every frame
VCOM detcom 0 {vdd-0.75}
CDET in detcom 1p
RDET in detcom 1g
VPHOTO detcom photo 0
IPHOTO photo in PWL(0 0 116.12u 0 116.13u 32n 122.52u 32n 122.53u 64n 128.92u 64n 128.93u 320n 135.32u 320n 135.33u 0 141.72u 0 141.73u 32n 148.12u 32n 148.13u 1.92u)

* dac copies at codes 0 and 15 into sources at the virtual-ground level, for the test-mode currents
IREF0 iref0 0 1u
RREF0 iref0 0 100meg
CREF0 iref0 0 2p
XCOPY0 vdd 0 iref0 vbp0 vbpc0 0 vdd 0 0 0 0 copy0 dump0 injection_dac
IREF15 iref15 0 1u
RREF15 iref15 0 100meg
CREF15 iref15 0 2p
XCOPY15 vdd 0 iref15 vbp15 vbpc15 0 vdd vdd vdd vdd vdd copy15 dump15 injection_dac
EVG vg 0 xb.vref_f 0 1
EVR vr 0 xb.vref 0 1
VCOPY0 copy0 vg 0
VCOPY15 copy15 vg 0
VDUMP0 dump0 vr 0
VDUMP15 dump15 vr 0

* KLU runs this two-channel deck about a fifth faster than SPARSE, with the same figures to five digits at tt
.options klu

.control
save v(out) v(frame) v(xc.inj1_d) v(xc.inj2_d) v(xc.inj3_d) v(xc.inj4_d) i(VPHOTO)
save v(bare_out) v(bare_frame) v(xb.inj1_d) v(xb.inj2_d) v(xb.inj3_d) v(xb.inj4_d) i(VCOPY0) i(VCOPY15)
tran 10n 154.8u
meas tran copy_code0_a avg i(VCOPY0) from=1u to=154.4u
meas tran copy_code15_a avg i(VCOPY15) from=1u to=154.4u
echo "copy_code0_a $&copy_code0_a" > detector_copies.txt
echo "copy_code15_a $&copy_code15_a" >> detector_copies.txt
linearize v(out) v(frame) v(xc.inj1_d) v(xc.inj2_d) v(xc.inj3_d) v(xc.inj4_d) i(VPHOTO) v(bare_out) v(bare_frame) v(xb.inj1_d) v(xb.inj2_d) v(xb.inj3_d) v(xb.inj4_d)
wrdata channel.txt v(out) v(frame) v(xc.inj1_d) v(xc.inj2_d) v(xc.inj3_d) v(xc.inj4_d)
wrdata bare.txt v(bare_out) v(bare_frame) v(xb.inj1_d) v(xb.inj2_d) v(xb.inj3_d) v(xb.inj4_d)
wrdata photocurrent.txt i(VPHOTO)
.endc
.end
