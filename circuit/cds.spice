* clamping cds: column source, clamp to a buffered copy of VCLAMP, sample and hold, p then n follower
.subckt cds VDD VSS COL VCLAMP CLAMP_N SAMPLE SAMPLE_N OUT VPB VPC VBN VCN FORCE

* column source
XMCS COL VPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA, two bias units, no cascode for COL headroom
XCCOL COL VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=17.54 ; 1 pF at the width of the capacitor column, puts the column pole near 2.5 MHz to cut the wideband follower and ctia noise

* sampling capacitor
XCSMP X COL sky130_fd_pr__cap_mim_m3_1 W=27.6 L=22.19 m=2 mult=2 ; 2.5 pF in two units that fit the capacitor column, top plate on the floating node, large for the gain at H against the noise after it

* clamp level buffer
* VCLAMP is buffered here so the charge that Csmp moves during the clamp never reaches the filtered reference.
XMBP BP VCLAMP VSS BP sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; level shift up, well at source
XMBPS BP VPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 uA
XCBP BP VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=28.06 m=5 mult=5 ; 8 pF in five units that fit the capacitor column, band-limits the p stage noise that the clamp freezes on X
XMBN VDD BP VCB VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt and wide, about 10 kOhm out, little shift down
XMBNC VCB VCN BNC VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XMBNS BNC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 uA keeps the clamp lag under 2% in detector mode
XCCB VCB VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=28.06 m=5 mult=5 ; 8 pF, band-limits the n stage noise without adding lag to the clamp

* clamp switch
XMCL X CLAMP_N VCB VCB sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; well on the buffer side keeps its junction off X

* sample switch
XMSN X SAMPLE H VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts at the low end of the X range
XMSP X SAMPLE_N H VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts at the top of the X range

* hold capacitor
XCH H VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=17.54 ; 1 pF at the width of the capacitor column

* p follower
XMPF VSS H PS PS sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; well at source, wide for gm twice the n follower's
XMPS PS VPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA

* n follower
XMNF VDD PS OUT VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, and wide for a small vgs, keeps OUT above the sink at fs and 1.62 V
XMNS OUT VBN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 uA in eight stacks of two sink units, so OUT slews 0.4 V/us into 9 pF; low gm and large area for flicker noise, uncascoded for headroom at full scale
XMNSL NS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* overrange level
* FORCE pulls the p follower's output and OUT to ground, so the n follower is off and OUT sits at
* 0 V, beyond full scale at every corner, within tens of nanoseconds. H is left alone: the channel
* closes the clamp while FORCE is high, so X and H already sit at the clamp level when the next
* frame's clamp closes.
XMFP PS FORCE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; takes the 4 uA of XMPS at a few mV
XMFO OUT FORCE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 9 pF in about 30 ns
* column lift after a forced frame
* At sixty times full scale and more the column follows CTIA_OUT down to about 0.5 V, and the 2 uA
* column source alone lifts its 4 pF back at 0.5 V/us, too slowly to settle before the next frame's
* clamp opens. While FORCE is high, through the reset that ends the forced frame, an NMOS follower
* lifts COL to about VDD less its body-raised threshold, which by estimate (not read from a run) lies
* below COL's dark level at every corner, and the column source takes it the rest of the way. A lift
* above that level would step X when the clamp opens at the frame start.
XMPU VDD FORCE COL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow: a strong lift while COL is low, off once COL nears VDD less its threshold
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=28.06 m=5 mult=5 ; 8 pF sets the buffer noise bandwidth
.ends cds
