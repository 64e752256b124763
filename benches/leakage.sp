leakage into IN at the dark level and at the end of a full-scale detector frame
* The CTIA integrates in closed loop as in the channel. After the reset release it holds the dark
* level for 12 us, then 32 nA flows for 3.5 us (a full-scale detector frame, release to sample),
* and it holds the lowest level of a valid frame for 12 us. While it holds, only leakage moves
* the charge on Cint, so the drift of the voltage across Cint against the ramp's step gives the
* leakage in picoamps without knowing Cint at the corner.
VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* every DAC cell diverted to DUMP, as in a detector frame
XDAC vdd 0 iref vbp vbpc low low low low low low in vref injection_dac
XBIAS vdd 0 vbp vbpc low vref vref_f vpb vpc vbn vcn vovr bias
XCTIA vdd 0 in ctia_out ctia_out vref_f rst_n vpb vpc vbn vcn ctia
VLOW low_source 0 0
RLOW low_source low 50
VRST rst_source 0 pwl(0 0 1u 0 1.01u {vdd})
RRST rst_source rst_n 50
Cw_in in 0 20f

* the photocurrent flows into IN, which moves CTIA_OUT down
IPHOTO 0 in pwl(0 0 13u 0 13.001u 32n 16.5u 32n 16.501u 0)

* well of the reset switch and its dummy, which sits on IN: about 12 um by 6 um of n-well on the
* substrate (an estimate from the two devices' sizes, the layout is not drawn). The kit's combined
* models have no n-well to substrate diode, so the substrate to deep n-well diode stands in, whose
* side-wall current per um is the larger
XWELL 0 in sky130_fd_pr__model__parasitic__diode_ps2dn area=72 perim=36

.control
* gmin drops to 1e-15 because the default 1e-12 across each junction reads picoamps
option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8
tran 10n 29u
let across = v(in) - v(ctia_out)
meas tran dark_start find across at=3u
meas tran dark_end find across at=13u
meas tran full_start find across at=18.5u
meas tran full_end find across at=28.5u
meas tran full_out find v(ctia_out) at=18.5u
* the ramp's step is 32 nA for 3.5 us, so a step of S volts across Cint is 112 fC
let ramp_step = full_start - dark_end
let dark_leakage_pa = 112e-15 * (dark_end - dark_start) / ramp_step / 10e-6 * 1e12
let full_leakage_pa = 112e-15 * (full_end - full_start) / ramp_step / 10e-6 * 1e12
let in_leakage_abs_pa = max(abs(dark_leakage_pa), abs(full_leakage_pa))
print dark_leakage_pa full_leakage_pa in_leakage_abs_pa full_out ramp_step
.endc
.end
