.subckt ctia VDD VSS IN OUT FB VREF_F RST_N VPB VPC VBN VCN

* tail, 19 uA
Xtail tailmid VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twenty source units, gm for the 6 pF load
Xtailcasc tail VPC tailmid VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twenty cascode units

* input pair
* IN drives the output side, so charge into IN moves OUT down
Xinneg foldout IN tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion at 10 uA for gm/id near its peak, 80 um2 for flicker noise
Xinpos foldmirror VREF_F tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches the IN device

* folding sinks, 11.6 uA each
* each sink is 23 stacks of two sink units, which halves W/L for a lower gm and gives 370 um2 of gate
* against flicker noise
Xsinkmirror foldmirror VBN sinkmirrormid VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=23 mult=23 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; upper units of the stacks
Xsinkmirrorlow sinkmirrormid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=23 mult=23 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lower units
Xsinkout foldout VBN sinkoutmid VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=23 mult=23 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; upper units of the stacks
Xsinkoutlow sinkoutmid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=23 mult=23 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lower units

* output branches, 2 uA each
* the small branch current keeps the sink gm low, and the sinks still carry 2 uA over the tail half
Xncascmirror mirror VCN foldmirror VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low density, so the sink under it gets more drain headroom
Xncascout OUT VCN foldout VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same, l=2 for output resistance
Xpcascmirror mirror VPC loadmirror VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three cascode units
Xpcascout OUT VPC loadout VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three cascode units
Xloadmirror loadmirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three source units, low-voltage cascode mirror
Xloadout loadout mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three source units

* overrange path
* Once the anti-blooming clamp holds OUT near ground, the folded output stage sinks only with its
* input pair steered well off balance, and a clamp on VBN carries no more than about 3 uA with its
* source at ground. This path opens when the mirror branch falls below about half its current: BOOST
* rises, a second clamp takes the photocurrent from IN to OUT, and a triode sink takes it from OUT
* to ground. The sense copy holds BOOST at ground in every valid frame.
Xsense sensemid mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one load unit, a third of the mirror branch
Xsensecasc sense VPC sensemid VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load cascode unit, so the copy sees the loads' drain
Xsensediode sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, the copy carries 0.6 to 0.7 uA
Xsensecopy boost sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the diode
Xboostsource1 boostsource1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three source units in series, 0.33 uA, half of the copy's current
Xboostsource2 boostsource2 VPB boostsource1 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboostsource3 boost VPB boostsource2 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboostdiode boost boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so BOOST stops near 0.9 V with the copy off, and at 0.65 to 0.76 V at a hundred times full scale the sink runs in strong-inversion triode
Xboostsink OUT boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 3.2 uA with OUT at 31 to 36 mV, and about 100 uS of drain conductance, which damps the clamp loop; with a quarter of this IN rang longer after the release at ss_cold
Xboostcap boostcap VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=1 mult=1 ; 1.4 pF, the path's dominant pole against the pole on IN
Xboostzero boost boostcap VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 35 kohm puts a zero near 3 MHz; without it the path and IN's node, two integrators, oscillated at 2.5 MHz at ff
Xboostfilter boost VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 m=1 mult=1 ; 0.34 pF, a quarter of the main capacitor, tames the fast gain that the resistor gives
Xboostcharge VDD foldmirror boost VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum follower, charges BOOST while the pair is fully steered after the release

* integrating capacitor and reset switch
Xcint IN FB sky130_fd_pr__cap_mim_m3_1 w=9.47 l=9.47 m=1 mult=1 ; 187 fF, top plate on IN; with the 15 fF that the extraction adds between IN and FB or OUT it makes the 200 fF of a 9.85 um plate
Xreset FB RST_N IN IN sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; well on IN for full overdrive at the reset level, 4.6 kohm at ss and 0 C

* release charge compensation
* a half-width dummy on IN turns on as the switch turns off and takes back the channel
* charge, so the release step stays under 40 mV at ff and 70 C
Xdummy IN reset IN IN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half the switch
Xresetp reset RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
Xresetn reset RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* anti-blooming clamp
* On VBN the clamp is a copy of the bias's sink stack, so it carries 3 uA at a source of 0 V and
* about 1 decade less for every 60 to 70 mV above that. A saturating CTIA output stops where the
* clamp takes the photocurrent, and up to ten times full scale the loop stays closed on it alone;
* further up the overrange path opens the second clamp below. A stronger
* clamp would hold more, but at ss, 1.62 V, 0 C with low passives the code-15 frame ends within a
* decade of the clamp's ten-times level, and a clamp of three times this width took enough of its
* charge to put the staircase's INL at 0.85 LSB.
Xab IN VBN OUT VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; thirty vbn units
Xabboost IN boost OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second clamp on BOOST, in saturation at a hundred times full scale; off in valid frames with its gate at ground and its source at OUT, so it adds only a junction to IN

* load
Xload OUT VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25 m=8 mult=8 ; 6 pF sets the noise bandwidth with the tail gm

.ends ctia
