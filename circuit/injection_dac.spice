.subckt injection_dac VDD VSS IREF VBP VBPC PRECHARGE INJ0 INJ1 INJ2 INJ3 INJ4 OUT DUMP

* reference stack, 100 fingers at 10 nA
* the main gate is taken at the cascode drain and the cascode gate 80 mV lower, so the main
* device keeps about 0.15 V of drain swing although both gates sit one vgs below vdd
Xrefmain refmid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=10 m=100 mult=100 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; finger shared with the bias block
Xrefcasc VBP VBPC refmid VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=100 mult=100 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; l=2 sits 0.08 V below the l=10 main in vsg
Xrshift VBP VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=80 m=1 mult=1 ; 80 kohm, 80 mV at 1 uA, drawn as four pieces in series
Xrpad VBPC IREF VSS sky130_fd_pr__res_high_po w=0.35 l=1 m=1 mult=1 ; pad series resistor, 2 kohm

* one finger out, 10 nA
Xdivmain divmid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=10 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one reference finger, 1.2% sigma
Xdivcasc VNC VBPC divmid VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches the reference cascode

* nmos turnaround
* each device is drawn as two halves of w=5, in and out placed in common centroid
Xturnin VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 200 um2, 0.6% sigma
Xturnincasc VNC VNC VBN VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; stacked diode, input near 1 V at ss
Xturnout turnmid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 200 um2, 0.6% sigma
Xturnoutcasc VBU VNC turnmid VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds turnmid at vbn

* unit diode, 5 units at 10 nA
* every unit is a self-cascode pair with both gates on vbu, so the array needs one bias line
Xdiodemain diodemid VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um2 unit, 1.9% sigma at 2 nA
Xdiodecasc VBU VBU diodemid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; short and wide, 0.16 V below the unit in vsg

* gate line precharge
* the replica runs at about ten times the diode current while PRECHARGE is high, so the 8 pF line
* comes down from vdd in about 60 us instead of slewing on 10 nA. it then sits about 0.1 V low
* and recovers to 1% within about 50 us of PRECHARGE falling, which the sequencer allows for
* by ending PRECHARGE 20 frames before STARTUP
Xprechmain prechmid prech VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of the unit diode
Xprechcasc prech prech prechmid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; replica of the unit cascode
Xprechsink prechtail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20x the turnaround in w/l, 10x to 15x in current
Xprechen prech PRECHARGE prechtail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink enable
Xprechjoin prech PRECHARGE VBU VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; vgs of 0.8 V or more when on

* unit array, 16 units in cells of 1 1 2 4 8
Xunit0 unit0mid VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always-on unit
Xcasc0 steer0 VBU unit0mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xunit1 unit1mid VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc1 steer1 VBU unit1mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xunit2 unit2mid VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc2 steer2 VBU unit2mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xunit3 unit3mid VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc3 steer3 VBU unit3mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xunit4 unit4mid VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc4 steer4 VBU unit4mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering pairs
* out and dump switches are identical, so their edge charges cancel. they are lvt because
* their sources sit near vref, 0.8 V below vdd
Xout0 OUT inject0 steer0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 nA at 10 mV or less
Xdump0 DUMP divert0 steer0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the out switch
Xout1 OUT inject1 steer1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump1 DUMP divert1 steer1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout2 OUT inject2 steer2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump2 DUMP divert2 steer2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout3 OUT inject3 steer3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump3 DUMP divert3 steer3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout4 OUT inject4 steer4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump4 DUMP divert4 steer4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local drivers, inject low and divert high while INJ is high
Xinvp0 inject0 INJ0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives two small gates
Xinvn0 inject0 INJ0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
Xbufp0 divert0 inject0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
Xbufn0 divert0 inject0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
Xinvp1 inject1 INJ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn1 inject1 INJ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufp1 divert1 inject1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufn1 divert1 inject1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp2 inject2 INJ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn2 inject2 INJ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufp2 divert2 inject2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufn2 divert2 inject2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp3 inject3 INJ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn3 inject3 INJ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufp3 divert3 inject3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufn3 divert3 inject3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp4 inject4 INJ4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn4 inject4 INJ4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufp4 divert4 inject4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbufn4 divert4 inject4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends injection_dac
