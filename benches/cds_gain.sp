cds gain from COL to the held OUT, steps of 0.1 V and 0.4 V against a frame without a step

.include ../circuit/injection_dac.spice
.include ../circuit/bias.spice

Vsupply vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* bias lines from the reference, every dac cell into VREF
XDAC vdd 0 iref vbp vbpc 0 0 0 0 0 0 vref vref injection_dac
XBIAS vdd 0 vbp vbpc 0 vref vref_f vpb vpc vbn vcn vovr bias

* column from an ideal source 0.5 V above VREF_F; the row follower's gain bench puts its dark
* COL 0.36 V (ff_hot), 0.52 V (tt) and 0.66 V (ss_cold) above its IN
ECOL coldark 0 vref_f 0 1
VCOL col coldark PWL(0 0.5 1.6u 0.5 1.65u 0.5 6.3u 0.5 6.35u 0.5 8u 0.5 8.05u 0.5 12.7u 0.5 12.75u 0.5 14.4u 0.5 14.45u 0.4 19.1u 0.4 19.15u 0.5 20.8u 0.5 20.85u 0.1 25.5u 0.1 25.55u 0.5)

* four frames of 6.4 us: clamp, step at 1.6 us, sample opens at 5.4 us, held OUT read at 6.2 us.
* the first frame clamps from the start, so the operating point finds X and H
VCLAMP_N clamp_n 0 PWL(0 0 1.5u 0 1.502u {vdd} 7.2u {vdd} 7.202u 0 7.9u 0 7.902u {vdd} 13.6u {vdd} 13.602u 0 14.3u 0 14.302u {vdd} 20u {vdd} 20.002u 0 20.7u 0 20.702u {vdd})
VSAMPLE sample 0 PWL(0 {vdd} 5.4u {vdd} 5.402u 0 6.4u 0 6.402u {vdd} 11.8u {vdd} 11.802u 0 12.8u 0 12.802u {vdd} 18.2u {vdd} 18.202u 0 19.2u 0 19.202u {vdd} 24.6u {vdd} 24.602u 0)
ESAMPLE_N sample_n 0 vdd sample 1
VFORCE force 0 0

XCDS vdd 0 col vref_f clamp_n sample sample_n out vpb vpc vbn vcn force cds
CNEXT out 0 1p

.control
save v(out) v(col)
tran 2n 25.6u
meas tran out_dark find v(out) at=12.6u
meas tran out_small find v(out) at=19u
meas tran out_large find v(out) at=25.4u
let gain_small = (out_dark - out_small) / 0.1
let gain_large = (out_dark - out_large) / 0.4
let gain = min(gain_small, gain_large)
let linearity = gain_small - gain_large
print gain_small gain_large
print gain
print linearity
.endc

.end
