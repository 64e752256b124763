noise estimate of the channel with TEST_EN low and the detector attached
.include circuit/channel.spice

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* detector mode phases, 1 ns edges through 50 Ohm
* the waveforms serve the release transient, and the dc values are altered for each noise state
VRESET reset_source 0 dc 0 PWL(0 0 1u 0 1.001u {vdd})
RRESET reset_source reset_n 50
CRESET reset_n 0 5f
VCLAMP clamp_source 0 dc {vdd} PWL(0 {vdd} 1.5u {vdd} 1.501u 0)
RCLAMP clamp_source clamp 50
CCLAMP clamp 0 5f
VSAMPLE sample_source 0 dc {vdd} PWL(0 {vdd} 4.5u {vdd} 4.501u 0)
RSAMPLE sample_source sample 50
CSAMPLE sample 0 5f
VROW row 0 {vdd}
VSTART startup 0 0
VPRECH precharge 0 0
VINJ0 inj0 0 0
VINJ1 inj1 0 0
VINJ2 inj2 0 0
VINJ3 inj3 0 0
VINJ4 inj4 0 0
VFRAME frame_in 0 0
XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
VSTROBE strobe 0 0
CNEXT out 0 1p

* detector: 1 pF and 1 GOhm to its common, on the fixed bench level below, so VREF_F's own noise
* reaches the output with the noise gain of the detector's capacitance
IDET detcom in dc 0
CDET in detcom 1p
RDET in detcom 1g
VDETAC detcom level dc 0 ac 0

* floating nodes held by noiseless 1 GOhm to a bench level at VREF_F, set from the first operating point
* the level draws nothing from VREF_F, so the holding resistors neither pull it nor close a loop
* through the clamp-level buffer, and it passes none of VREF_F's noise to X and H
VLEVEL level 0 dc 0.85
RBINT in xc.ctia_out 1g noisy=0
RBX xc.xcds.x level 1g noisy=0
RBH xc.xcds.h level 1g noisy=0

* test currents for the gains and the node capacitances
IAC 0 in dc 0 ac 0
IX 0 xc.xcds.x dc 0 ac 0
IH 0 xc.xcds.h dc 0 ac 0
IVREF 0 xc.vref_f dc 0 ac 0

* charge-weighted x and h node, weights set from the measured capacitances
EQX qxmid 0 xc.xcds.x 0 0.5
EQH qx qxmid xc.xcds.h 0 0.5

* clamp level and OUT together, as OUT-referred volts, for the bias-line noise that both carry
ESHAREDVCB sharedmid 0 xc.xcds.vcb 0 1
ESHARED shared sharedmid out 0 1

* charge on the ctia input island in pC, gains set from the measured capacitances
EQIN qinmid 0 in 0 1
EQOUT qoutmid qinmid xc.ctia_out 0 -0.2
EQDET qin qoutmid detcom 0 -1

.control
set f0 = 30e3
set fc = 100e3

* bench level from the reset-state operating point
op
let vref_f_level = v(xc.vref_f)
alter VLEVEL dc = $&vref_f_level

* release transient: reset released at 1.0 us, clamp opens at 1.5 us, sample opens at 4.5 us
tran 5n 4.6u
meas tran supply_v find v(vdd) at=1u
meas tran ctia_reset_v find v(xc.ctia_out) at=0.99u
meas tran ctia_clamp_v find v(xc.ctia_out) at=1.5u
meas tran ctia_sample_v find v(xc.ctia_out) at=4.5u
meas tran vref_f_transient_v find v(xc.vref_f) at=4.5u
set supply = $&supply_v
echo "f0_hz $f0" > noise_scalars.txt
echo "ctia_reset_v $&ctia_reset_v" >> noise_scalars.txt
echo "ctia_clamp_v $&ctia_clamp_v" >> noise_scalars.txt
echo "ctia_sample_v $&ctia_sample_v" >> noise_scalars.txt
echo "vref_f_transient_v $&vref_f_transient_v" >> noise_scalars.txt

* integrating, sample closed: gains, capacitances, and the charge from the detector and from VREF_F
alter VRESET dc = $supply
alter VCLAMP dc = 0
alter VSAMPLE dc = $supply
op
echo "vref_f_v $&v(xc.vref_f)" >> noise_scalars.txt
alter IAC ac = 1
ac lin 1 $f0 $f0
let z_h = mag(v(xc.xcds.h))
let z_out = mag(v(out))
echo "z_h_ohm $&z_h" >> noise_scalars.txt
echo "z_out_ohm $&z_out" >> noise_scalars.txt
set z_h = "$&z_h"
set z_out = "$&z_out"
let c_int = 1/(2*pi*$f0*mag(v(xc.ctia_out)))
set c_int = "$&c_int"
echo "c_int_f $c_int" >> noise_scalars.txt
alter IAC ac = 0
alter IX ac = 1
ac lin 1 $fc $fc
let c_total = 1/(2*pi*$fc*mag(v(xc.xcds.x)))
set c_total = "$&c_total"
echo "c_total_f $c_total" >> noise_scalars.txt
alter IX ac = 0
alter VDETAC ac = 1
ac lin 1 $f0 $f0
let c_det = $c_int*mag(v(xc.ctia_out))
set c_det = "$&c_det"
echo "c_det_f $c_det" >> noise_scalars.txt
alter VDETAC ac = 0
alter IVREF ac = 1
ac lin 1 $f0 $f0
let c_other = $c_int*(mag(v(xc.ctia_out)/v(xc.vref_f)) - 1)
set c_other = "$&c_other"
echo "c_other_f $c_other" >> noise_scalars.txt
alter IVREF ac = 0

* integrating, sample open: gain at X, capacitance at H, chain noise at X, buffer noise at OUT
alter VSAMPLE dc = 0
op
alter IAC ac = 1
ac lin 1 $f0 $f0
let z_x = mag(v(xc.xcds.x))
echo "z_x_ohm $&z_x" >> noise_scalars.txt
alter IAC ac = 0
alter IH ac = 1
ac lin 1 $fc $fc
let c_h = 1/(2*pi*$fc*mag(v(xc.xcds.h)))
set c_h = "$&c_h"
echo "c_h_f $c_h" >> noise_scalars.txt
alter IH ac = 0
noise v(xc.xcds.x) IAC dec 40 1 1g
setplot previous
wrdata noise_x.txt onoise_spectrum
noise v(out) IAC dec 40 1 1g
setplot previous
wrdata noise_out.txt onoise_spectrum

* hold state: the clamp level and OUT share the bias lines, so their sum gives the cross term
* between the clamp-frozen part and the buffer part
let shared_weight = $z_out/$z_h
echo "shared_weight $&shared_weight" >> noise_scalars.txt
alter ESHAREDVCB gain = $&shared_weight
noise v(xc.xcds.vcb) IAC dec 40 1 1g
setplot previous
wrdata noise_vcb.txt onoise_spectrum
noise v(shared) IAC dec 40 1 1g
setplot previous
wrdata noise_shared.txt onoise_spectrum

* clamp state, ctia integrating: the noise that the clamp opening freezes on X and H
alter VCLAMP dc = $supply
alter VSAMPLE dc = $supply
op
echo "vref_f_clamp_v $&v(xc.vref_f)" >> noise_scalars.txt
let weight_x = ($c_total - $c_h)/$c_total
let weight_h = $c_h/$c_total
alter EQX gain = $&weight_x
alter EQH gain = $&weight_h
noise v(qx) IAC dec 40 1 1g
setplot previous
wrdata noise_clamp.txt onoise_spectrum

* reset state: the charge that the release freezes on the ctia input island, in pC
alter VRESET dc = 0
op
let gain_in = 1e12*($c_int + $c_det + $c_other)
let gain_out = -1e12*$c_int
let gain_det = -1e12*$c_det
alter EQIN gain = $&gain_in
alter EQOUT gain = $&gain_out
alter EQDET gain = $&gain_det
noise v(qin) IAC dec 40 1 1g
setplot previous
wrdata noise_reset_charge.txt onoise_spectrum

.endc
.end
