overrange comparator's trip level against the full-scale frame's level at the strobe and the anti-blooming clamp's level, on one channel
.include circuit/channel.spice

.param cycle=100n edge=1n frame_cycles=64

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p
XC vdd 0 iref in out reset_n clamp sample row startup precharge inj0 inj1 inj2 inj3 inj4 frame_in frame strobe ovr channel
CNEXT out 0 1p
COVR ovr 0 20f

* detector-mode phases through 50 Ohm with 1 ns edges from the settled operating point; the strobe
* rises once, 100 ns after the start of each run
VRESET reset_source 0 PULSE(0 {vdd} {10*cycle} {edge} {edge} {36*cycle-edge} {frame_cycles*cycle})
VCLAMP clamp_source 0 PULSE(0 {vdd} {8*cycle} {edge} {edge} {7*cycle-edge} {frame_cycles*cycle})
VSAMPLE sample_source 0 PULSE({vdd} 0 {45*cycle} {edge} {edge} {19*cycle-edge} {frame_cycles*cycle})
VSTROBE strobe_source 0 PULSE(0 {vdd} {cycle} {edge} {edge} 1 2)
VSTARTUP startup_source 0 0
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RRESET reset_source reset_n 50
RCLAMP clamp_source clamp 50
RSAMPLE sample_source sample 50
RSTROBE strobe_source strobe 50
RSTARTUP startup_source startup 50
RROW high_source row 50
RPRECHARGE low_source precharge 50
RINJ0 low_source inj0 50
RINJ1 low_source inj1 50
RINJ2 low_source inj2 50
RINJ3 low_source inj3 50
RINJ4 low_source inj4 50
RFRAME low_source frame_in 50

* full-scale photocurrent from cycle 2, in the reset, with 1 GOhm and 20 fF of source impedance
IPHOTO 0 in PWL(0 0 {2*cycle} 0 {2*cycle+edge} 32n)
RPHOTO in 0 1g
CPHOTO in 0 20f

* bench current and feedback that set a dc output level with the ctia out of reset
IBENCH 0 in dc 0
RFEEDBACK in xc.ctia_out 1e15

.control
save v(xc.ctia_out) v(ovr) v(vdd)

* the full-scale frame's level at the detector-mode strobe, cycle 40
tran 10n 4.05u
meas tran fs_strobe_v find v(xc.ctia_out) at=4.0u
set fs_strobe = "$&fs_strobe_v"
let supply = v(vdd)[0]
set supply = "$&supply"

* the clamp's level at full-scale current, with the ctia out of reset and its output held by the
* bench feedback; alter keeps the circuit, so no run pays for a new setup
alter @vreset[pulse] = [ $supply $supply 1e-7 1e-9 1e-9 1 2 ]
alter rfeedback 1e9
alter ibench dc = 32e-9
op
let clamp_level = v(xc.ctia_out)
set clamp_level = "$&clamp_level"
echo "clamp_fs_v = $clamp_level"

* trip level by bisection on the bench current, one strobe a run
* every run is a new plot, so the search state is kept in shell variables
set low = 0
set high = 40e-9
set tripped = 0
set level_tripped = 0
set level_clear = 0
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter ibench dc = $middle
  tran 2n 250n
  let level = v(xc.ctia_out)[0]
  let decision = v(ovr)[length(v(ovr)) - 1]
  if decision > 0.9
    set high = "$middle"
    set level_tripped = "$&level"
    let count = $tripped + 1
    set tripped = "$&count"
  else
    set low = "$middle"
    set level_clear = "$&level"
  end
end
let trip_level = ($level_tripped + $level_clear) / 2
let resolution = ($level_clear - $level_tripped) * 1000
let margin_fs = ($fs_strobe - trip_level) * 1000
let margin_clamp = (trip_level - $clamp_level) * 1000
echo "trip_v = $&trip_level"
echo "trip_resolution_mv = $&resolution"
echo "trips = $tripped"
echo "margin_fs_mv = $&margin_fs"
echo "margin_clamp_mv = $&margin_clamp"
.endc
.end
