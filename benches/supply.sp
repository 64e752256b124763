supply rejection of the channel with TEST_EN low and the detector attached
.include circuit/channel.spice

VDD vdd 0 dc {vdd} ac 0
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* detector mode phases, 50 Ohm sources, dc values altered for each state
VRESET reset_source 0 {vdd}
RRESET reset_source reset_n 50
VCLAMP clamp_source 0 0
RCLAMP clamp_source clamp 50
VSAMPLE sample_source 0 {vdd}
RSAMPLE sample_source sample 50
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

* bench level at VREF_F, set from the first operating point
* a dc source does not pass the supply's ripple on VREF_F to the detector common
VLEVEL level 0 dc 0.85

* detector: 1 pF and 1 GOhm to its common, held at the reset level
IDET level in dc 0
CDET in level 1p
RDET in level 1g

* floating nodes held by noiseless 1 GOhm to the bench level
RBINT in xc.ctia_out 1g noisy=0
RBX xc.xcds.x level 1g noisy=0
RBH xc.xcds.h level 1g noisy=0

* test currents for the gains and the node capacitances
IAC 0 in dc 0 ac 0
IX 0 xc.xcds.x dc 0 ac 0
IH 0 xc.xcds.h dc 0 ac 0

* charge-weighted x and h node, weights set from the measured capacitances
EQX qxmid 0 xc.xcds.x 0 0.5
EQH qx qxmid xc.xcds.h 0 0.5

.control
set f0 = 30e3
set fc = 100e3

* integrating, sample closed: gains at H and OUT, capacitance at X and H together
op
let supply_level = v(vdd)
let vref_f_level = v(xc.vref_f)
set supply = "$&supply_level"
alter VLEVEL dc = $&vref_f_level
op
echo "vref_f_v $&v(xc.vref_f)" > supply_scalars.txt
echo "level_v $&v(level)" >> supply_scalars.txt
alter IAC ac = 1
ac lin 1 $f0 $f0
let z_h = mag(v(xc.xcds.h))
let z_out = mag(v(out))
echo "f0_hz $f0" >> supply_scalars.txt
echo "z_h_ohm $&z_h" >> supply_scalars.txt
echo "z_out_ohm $&z_out" >> supply_scalars.txt
alter IAC ac = 0
alter IX ac = 1
ac lin 1 $fc $fc
let c_total = 1/(2*pi*$fc*mag(v(xc.xcds.x)))
set c_total = "$&c_total"
alter IX ac = 0

* integrating, sample open: gain at X, capacitance at H, supply to X and to OUT
alter VSAMPLE dc = 0
op
alter IAC ac = 1
ac lin 1 $f0 $f0
let z_x = mag(v(xc.xcds.x))
echo "z_x_ohm $&z_x" >> supply_scalars.txt
alter IAC ac = 0
alter IH ac = 1
ac lin 1 $fc $fc
let c_h = 1/(2*pi*$fc*mag(v(xc.xcds.h)))
set c_h = "$&c_h"
alter IH ac = 0
alter VDD ac = 1
ac dec 40 1 1g
let transfer_x = mag(v(xc.xcds.x))
let transfer_out = mag(v(out))
wrdata supply_x.txt transfer_x
wrdata supply_out.txt transfer_out

* clamp state: supply to the charge-weighted x and h node that the clamp opening freezes
alter VCLAMP dc = $supply
alter VSAMPLE dc = $supply
let weight_x = ($c_total - $c_h)/$c_total
let weight_h = $c_h/$c_total
alter EQX gain = $&weight_x
alter EQH gain = $&weight_h
ac dec 40 1 1g
let transfer_clamp = mag(v(qx))
wrdata supply_clamp.txt transfer_clamp

.endc
.end
