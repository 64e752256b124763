whole channel in test mode with the sequencer acting, codes 0 to 15, the overrange frame and code 0 again
.include circuit/channel.spice

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* bench control, 1 ns edges through 50 Ohm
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
VTEST test_source 0 {vdd}
RTEST test_source test_en 50
CTEST test_en 0 5f

* sequencer in Icarus, built with one start-up frame
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim_bench.vvp"] delay=15n
ABRIDGE_IN [rst_n test_en] [drst_n dtest_en] bridge_in
ASEQ [dclk drst_n dtest_en] [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] sequencer
ABRIDGE_OUT [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] [reset_n clamp sample row startup precharge inj4 inj3 inj2 inj1 inj0 frame_in strobe] bridge_out

XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
CFRAME frame 0 20f
COVR ovr 0 20f


.control
tran 10n 122.9u
let supply_power = -i(VDD) * v(vdd)
* one whole code order: codes 0 to 15 and the overrange frame
meas tran power_w avg supply_power from=7.2u to=115.9u
let power_uw = power_w * 1e6
print power_uw
linearize v(out) v(frame) v(xc.inj1_d) v(xc.inj2_d) v(xc.inj3_d) v(xc.inj4_d) v(ovr)
wrdata channel.txt v(out) v(frame) v(xc.inj1_d) v(xc.inj2_d) v(xc.inj3_d) v(xc.inj4_d) v(ovr)
.endc
.end
