row follower small-signal gain from IN to COL at the dark and full-scale levels, ideal 2 uA column source and 1 pF on COL
.include circuit/injection_dac.spice
.include circuit/bias.spice

VDD vdd 0 {vdd}

* the dark level is VREF_F of the channel's own bias, fed by the dac's reference at 1 uA
IREF iref 0 1u
XDAC vdd 0 iref vbp vbpc 0 0 0 0 0 0 vref vref injection_dac
XBIAS vdd 0 vbp vbpc 0 vref vref_f vpb vpc vbn vcn vovr bias

* IN follows VREF_F through an ideal source, less the full-code step at full scale
ELEVEL level 0 vref_f 0 1
VIN in level dc 0 ac 1
XDUT vdd 0 in col row_n row_follower
VROW row_n 0 0
ICOL vdd col dc 2u
CCOL col 0 1p

.control
* every analysis opens a new plot, so the results are kept in shell variables
op
set dark_in = "$&v(in)"
set dark_col = "$&v(col)"
ac lin 1 1k 1k
let ratio = mag(v(col) / v(in))
set dark_gain = "$&ratio"

alter vin dc = -0.48
op
set full_in = "$&v(in)"
set full_col = "$&v(col)"
ac lin 1 1k 1k
let ratio = mag(v(col) / v(in))
set full_gain = "$&ratio"

let gain = $full_gain
if $dark_gain lt $full_gain
  let gain = $dark_gain
end
echo "in_dark_v = $dark_in"
echo "col_dark_v = $dark_col"
echo "in_full_v = $full_in"
echo "col_full_v = $full_col"
echo "gain_dark = $dark_gain"
echo "gain_full = $full_gain"
echo "gain = $&gain"
.endc
.end
