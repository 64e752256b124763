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

* integrating capacitor and reset switch
Xcint IN FB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1 mult=1 ; 200 fF, top plate on IN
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
* clamp takes the photocurrent, and up to ten times full scale the loop stays closed. A stronger
* clamp would hold more, but at ss, 1.62 V, 0 C with low passives the code-15 frame ends within a
* decade of the clamp's ten-times level, and a clamp of three times this width took enough of its
* charge to put the staircase's INL at 0.85 LSB.
Xab IN VBN OUT VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; thirty vbn units

* load
Xload OUT VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25 m=8 mult=8 ; 6 pF sets the noise bandwidth with the tail gm

* wire estimates
Cw_tail tail VSS 10f
Cw_foldout foldout VSS 5f
Cw_foldmirror foldmirror VSS 5f
Cw_mirror mirror VSS 10f
Cw_fb FB VSS 10f
Cw_reset reset VSS 2f
Cw_out OUT VSS 10f

.ends ctia
