whole channel in test mode with the sequencer acting, codes 0 to 15, the overrange frame and code 0 again
.include circuit/channel.spice

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* bench clock and control, 1 ns edges through 50 Ohm
VCLK clk_source 0 PULSE(0 {vdd} 20n 1n 1n 49n 100n)
RCLK clk_source clk 50
CCLK clk 0 5f
VRST rst_source 0 PWL(0 0 0.5u 0 0.501u {vdd})
RRST rst_source rst_n 50
CRST rst_n 0 5f
VTEST test_source 0 {vdd}
RTEST test_source test_en 50
CTEST test_en 0 5f

* sequencer in Icarus, built with one start-up frame
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim_bench.vvp"] delay=10p
ABRIDGE_IN [clk rst_n test_en] [dclk drst_n dtest_en] bridge_in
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
