power-up of the channel from a VDD ramp, reset held for 100 us, full start-up and precharge
.include circuit/channel.spice

* supply and reference rise together over 10 us
VDD vdd 0 PWL(0 0 10u {vdd})
IREF iref 0 PWL(0 0 10u 1u)
RREF iref 0 100meg
CREF iref 0 2p

* bench clock: a digital oscillator at 10 MHz that rises 5.7 ns into every cycle after the first. An
* analog clock source's edges each restart the time step, which cost a run three times the time
* points of the circuit's own activity. The sequencer's outputs follow each edge by the cosim's
* delay of 15 ns, at 20.7 ns into each cycle as with the analog clock, and since that delay is longer
* than the largest time step the cosim never needs a step cut back to before its own time
VCLKRATE clk_rate 0 1
ACLK clk_rate dclk clock
.model clock d_osc cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=159.48 rise_delay=1p fall_delay=1p
VRST rst_source 0 PWL(0 0 100u 0 100.001u {vdd})
RRST rst_source rst_n 50
CRST rst_n 0 5f
VTEST test_source 0 {vdd}
RTEST test_source test_en 50
CTEST test_en 0 5f

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=15n
ABRIDGE_IN [rst_n test_en] [drst_n dtest_en] bridge_in
ASEQ [dclk drst_n dtest_en] [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] sequencer
ABRIDGE_OUT [dreset_n dclamp dsample drow dstartup dprecharge dinj4 dinj3 dinj2 dinj1 dinj0 dframe dstrobe] [reset_n clamp sample row startup precharge inj4 inj3 inj2 inj1 inj0 frame_in strobe] bridge_out

XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
CFRAME frame 0 20f

* dac copy powered and steered with the channel, its whole current read at the virtual-ground level
IREFC irefc 0 PWL(0 0 10u 1u)
RREFC irefc 0 100meg
CREFC irefc 0 2p
XCOPY vdd 0 irefc vbpc_main vbpc_casc xc.precharge_d xc.inj0_d xc.inj1_d xc.inj2_d xc.inj3_d xc.inj4_d copyout copydump injection_dac
EVG vg 0 xc.vref_f 0 1
EVR vr 0 xc.vref 0 1
VCOPYOUT copyout vg 0
VCOPYDUMP copydump vr 0

* settled copies of the bias and the dac on a steady supply give the final values
* the sequencer runs in one analysis only, so no operating point can be taken after the transient
VDDREF vddref 0 {vdd}
IREFREF irefref 0 1u
RREFREF irefref 0 100meg
CREFREF irefref 0 2p
XBIASREF vddref 0 vbpref vbpcref 0 vrefref vreffref vpbref vpcref vbnref vcnref vovrref bias
XDACREF vddref 0 irefref vbpref vbpcref 0 vddref 0 0 0 0 refout refdump injection_dac
EVGREF vgref 0 vreffref 0 1
EVRREF vrref 0 vrefref 0 1
VREFOUT refout vgref 0
VREFDUMP refdump vrref 0

.control
* steps of at most 10 ns, within the cosim's delay
tran 20n 312u 0 10n

* the steering edges and the moving VREF and VREF_F put charge currents on the copy, so the
* currents are averaged over one whole frame period, from 20 ns before the first frame after
* STARTUP falls (305.02 us) to 20 ns before the next. both ends lie in a quiet part of the
* frame, so the charge that the steered nodes take when VREF and VREF_F step at the frame's
* start counts together with the charge that they give back later in the frame
let copy_current = i(VCOPYOUT) + i(VCOPYDUMP)
let settled_current = i(VREFOUT) + i(VREFDUMP)
meas tran startup_fall_s when v(xc.startup_d)=0.8 fall=last
meas tran precharge_fall_s when v(xc.precharge_d)=0.8 fall=last
meas tran copy_a avg copy_current from=305.0u to=311.4u
meas tran settled_a avg settled_current from=305.0u to=311.4u
meas tran vref_f_v avg v(xc.vref_f) from=305.0u to=311.4u
meas tran settled_vref_f_v avg v(vreffref) from=305.0u to=311.4u
let current_error_pct = abs(copy_a / settled_a - 1) * 100
let vref_f_error_pct = abs(vref_f_v / settled_vref_f_v - 1) * 100
print current_error_pct vref_f_error_pct
let startup_fall_us = startup_fall_s * 1e6
let precharge_fall_us = precharge_fall_s * 1e6
print startup_fall_us precharge_fall_us
.endc
.end
