injection dac cells one at a time into a source at the virtual-ground level, for the model

* dac and the bias block that sets the dump level, as in the channel
XDAC vdd 0 iref vbp vbpc precharge inj0 inj1 inj2 inj3 inj4 out vref injection_dac
XBIAS vdd 0 vbp vbpc startup vref vref_f vpb vpc vbn vcn vovr bias
Cw_vref vref 0 20f
Cw_vref_f vref_f 0 30f

VDD vdd 0 {vdd}
IREF iref 0 1u
RREF iref 0 100meg
CREF iref 0 2p

* virtual ground, moved to the dump level once the operating point is known
VOUT outsource 0 {vdd-0.8}
ROUT out outsource 100

* the swept select picks one cell
VSELECT select 0 0
BINJ0 inj0source 0 v = abs(v(select) - 0) < 0.5 ? {vdd} : 0
BINJ1 inj1source 0 v = abs(v(select) - 1) < 0.5 ? {vdd} : 0
BINJ2 inj2source 0 v = abs(v(select) - 2) < 0.5 ? {vdd} : 0
BINJ3 inj3source 0 v = abs(v(select) - 3) < 0.5 ? {vdd} : 0
BINJ4 inj4source 0 v = abs(v(select) - 4) < 0.5 ? {vdd} : 0
RINJ0 inj0 inj0source 100
RINJ1 inj1 inj1source 100
RINJ2 inj2 inj2source 100
RINJ3 inj3 inj3source 100
RINJ4 inj4 inj4source 100
VLOW lowsource 0 0
RPRECHARGE precharge lowsource 100
RSTARTUP startup lowsource 100

.control
* gmin drops to 1e-15 because the default 1e-12 across the junctions of the off cells
* reads as a few pA into out
option gmin=1e-15
op
let dump_level = v(vref)
alter VOUT dc = $&dump_level
dc VSELECT 0 4 1
wrdata model_dac.txt i(VOUT)
.endc
.end
