full-code ctia step against I*Tint/Cint from this corner's dac current and Cint
.include circuit/channel.spice

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* phases from bench sources through 50 Ohm with 1 ns edges
* reset released at 1.0 us, clamp 0.8 to 1.5 us, all cells injected from 1.6 us for exactly 3.0 us
VRESET reset_source 0 PWL(0 0 1u 0 1.001u {vdd})
VCLAMP clamp_source 0 PWL(0 0 0.8u 0 0.801u {vdd} 1.5u {vdd} 1.501u 0)
VSAMPLE sample_source 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
VINJ inj_source 0 PWL(0 0 1.6u 0 1.601u {vdd} 4.6u {vdd} 4.601u 0)
RRESET reset_source reset_n 50
RCLAMP clamp_source clamp 50
RSAMPLE sample_source sample 50
RINJ0 inj_source inj0 50
RINJ1 inj_source inj1 50
RINJ2 inj_source inj2 50
RINJ3 inj_source inj3 50
RINJ4 inj_source inj4 50
VROW row 0 {vdd}
VSTART startup 0 0
VPRECH precharge 0 0
VFRAME frame_in 0 0

XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
VSTROBE strobe 0 0
CNEXT out 0 1p

* dac copy at full code into a source at the virtual-ground level
IREFC irefc 0 1u
RREFC irefc 0 100meg
CREFC irefc 0 2p
XCOPY vdd 0 irefc vbp_copy vbpc_copy 0 vdd vdd vdd vdd vdd copyout copydump injection_dac
EVG vg 0 xc.vref_f 0 1
EVR vr 0 xc.vref 0 1
VCOPYOUT copyout vg 0
VCOPYDUMP copydump vr 0

* the 200 fF of Cint as a 9.85 um plate on a 1 V/us ramp; the drawn plate is smaller by the
* coupling that the extraction adds between IN and FB or OUT (circuit/ctia.spice)
XCINT ramp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1 mult=1
VRAMP ramp_source 0 PWL(0 0 6u 6)
VCINT ramp_source ramp 0

.tran 5n 6u
.meas tran before find v(xc.ctia_out) at=1.55u
.meas tran after find v(xc.ctia_out) at=5.0u
.meas tran full_scale_a avg i(VCOPYOUT) from=1u to=6u
.meas tran cint_ramp_a avg i(VCINT) from=1u to=6u
.meas tran ideal_v param='full_scale_a*3e-6/(cint_ramp_a/1e6)'
.meas tran step_v param='before-after'
.meas tran error_pct param='(step_v/ideal_v-1)*100'
.end
