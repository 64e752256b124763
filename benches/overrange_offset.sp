overrange comparator trip level against VOVR, CTIA_OUT stepped between strobes down through the threshold and back up
.include circuit/injection_dac.spice
.include circuit/bias.spice

.param period=200n step=1m span=40m middle=80

VDD vdd 0 {vdd}

* VOVR at the channel's level, the bias's own through an ideal source
IREF iref 0 1u
XDAC vdd 0 iref vbp vbpc 0 0 0 0 0 0 vref vref injection_dac
XBIAS vdd 0 vbp vbpc 0 vref vref_f vpb vpc vbn vcn vovr_bias bias
EVOVR vovr 0 vovr_bias 0 1

* strobe k sees CTIA_OUT at VOVR - span + step*|k - 2 - middle|; each step is a 10 ns ramp early
* in the strobe's low phase, so the source stays continuous. The first decision after the
* operating point can come out high at 20 mV above VOVR and more, so two strobes above the sweep lead it
BCTIA ctia_out 0 V = v(vovr) - span + step * abs(floor(time / period) - 3 + min(max((time / period - floor(time / period) - 0.05) / 0.05, 0), 1) - middle)
VSTROBE strobe 0 PULSE(0 {vdd} {0.25 * period} 1n 1n {0.5 * period - 1n} {period})

XDUT vdd 0 ctia_out vovr strobe force ovr overrange
CFORCE force 0 20f
COVR ovr 0 5f

.control
tran 1n 32.6u 0 0.5n
let half = v(vdd)[0] / 2

* both ends of the sweep lie beyond the threshold, so neither strobe may trip
meas tran start_ovr find v(ovr) at=540n
meas tran end_ovr find v(ovr) at=32.54u
let ends_clear = start_ovr lt half and end_ovr lt half

* falling: the first level that trips; rising: the last trip, the highest level that still trips
meas tran first_trip when v(ovr)=$&half rise=1 td=400n
meas tran last_trip when v(ovr)=$&half rise=last
meas tran level_down find v(ctia_out) at=first_trip
meas tran level_up find v(ctia_out) at=last_trip
meas tran vovr_v find v(vovr) at=first_trip
let trip_down = (level_down - vovr_v) * 1000
let trip_up = (level_up - vovr_v) * 1000
let offset = abs(trip_down)
if abs(trip_up) gt offset
  let offset = abs(trip_up)
end
echo "trip_down_mv = $&trip_down"
echo "trip_up_mv = $&trip_up"
if ends_clear
  echo "offset_mv = $&offset"
end
.endc
.end
