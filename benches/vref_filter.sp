vref_f filter corner of the bias cell, from the admittance of the settled filter node
VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* dac for the reference lines, every unit steered to the dump at VREF
XDAC vdd 0 iref vbp vbpc low low low low low low vref vref injection_dac
XBIAS vdd 0 vbp vbpc startup vref vref_f vpb vpc vbn vcn vovr bias
VLOW low_source 0 0
RLOW low_source low 50
VSTART start_source 0 0
RSTART start_source startup 50

* wire estimate as in the channel, and the test current into VREF_F
Cw_vref_f vref_f 0 30f
ITEST 0 vref_f dc 0 ac 1

.control
* gmin drops to 1e-15 because the default 1e-12 across each junction on the filter node reads
* 0.024 Hz at ss_cold in place of 0.0018 Hz, which would hide an open pseudo-resistor
option gmin=1e-15

op

let vref_f_offset_uv = (v(vref_f) - v(vref)) * 1e6
print vref_f_offset_uv

* small-signal admittance Y = G + jwC at 1 Hz gives the filter capacitance and corner
ac lin 1 1 1
let admittance = 1 / v(vref_f)
let filter_capacitance_pf = imag(admittance) / (2*pi*real(frequency)) * 1e12
let pseudo_resistance_gohm = 1 / real(admittance) / 1e9
let corner_hz = real(admittance) / imag(admittance) * real(frequency)
print filter_capacitance_pf pseudo_resistance_gohm corner_hz
.endc
.end
