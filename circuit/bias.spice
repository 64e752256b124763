.subckt bias VDD VSS VBP VBPC STARTUP VREF VREF_F VPB VPC VBN VCN VOVR

* reference copy, 100 nA
Xcopymain copymid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=10 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; ten reference fingers
Xcopycasc VBN VBPC copymid VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference cascode finger

* vbn diode, ten sink units in series
Xvbndiode1 VBN VBN vbnstack1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink unit, ten in series carry 100 nA at the unit vgs
Xvbndiode2 vbnstack1 VBN vbnstack2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode3 vbnstack2 VBN vbnstack3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode4 vbnstack3 VBN vbnstack4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode5 vbnstack4 VBN vbnstack5 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode6 vbnstack5 VBN vbnstack6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode7 vbnstack6 VBN vbnstack7 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode8 vbnstack7 VBN vbnstack8 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode9 vbnstack8 VBN vbnstack9 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbndiode10 vbnstack9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vpb diode
Xvpbsink1 VPB VBN vpbsink1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink unit
Xvpbsink2 vpbsink1 VBN vpbsink2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink3 vpbsink2 VBN vpbsink3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink4 vpbsink3 VBN vpbsink4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink5 vpbsink4 VBN vpbsink5 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink6 vpbsink5 VBN vpbsink6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink7 vpbsink6 VBN vpbsink7 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink8 vpbsink7 VBN vpbsink8 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink9 vpbsink8 VBN vpbsink9 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbsink10 vpbsink9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpbdiode1 vpbstack1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source unit, ten in series
Xvpbdiode2 vpbstack2 VPB vpbstack1 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode3 vpbstack3 VPB vpbstack2 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode4 vpbstack4 VPB vpbstack3 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode5 vpbstack5 VPB vpbstack4 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode6 vpbstack6 VPB vpbstack5 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode7 vpbstack7 VPB vpbstack6 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode8 vpbstack8 VPB vpbstack7 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode9 vpbstack9 VPB vpbstack8 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpbdiode10 VPB VPB vpbstack9 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcn level
* cascode units in a diode stack over a long device on the same gate
Xvcnsource1 vcnsrc1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source unit
Xvcnsource2 vcnsrc2 VPB vcnsrc1 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource3 vcnsrc3 VPB vcnsrc2 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource4 vcnsrc4 VPB vcnsrc3 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource5 vcnsrc5 VPB vcnsrc4 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource6 vcnsrc6 VPB vcnsrc5 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource7 vcnsrc7 VPB vcnsrc6 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource8 vcnsrc8 VPB vcnsrc7 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource9 vcnsrc9 VPB vcnsrc8 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcnsource10 VCN VPB vcnsrc9 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvcndiode1 VCN VCN vcnstack1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode unit, ten in series
Xvcndiode2 vcnstack1 VCN vcnstack2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode3 vcnstack2 VCN vcnstack3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode4 vcnstack3 VCN vcnstack4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode5 vcnstack4 VCN vcnstack5 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode6 vcnstack5 VCN vcnstack6 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode7 vcnstack6 VCN vcnstack7 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode8 vcnstack7 VCN vcnstack8 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode9 vcnstack8 VCN vcnstack9 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndiode10 vcnstack9 VCN vcnmid VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcnbottom vcnmid VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long device on the cascode gate, leaves the sink unit 0.12 V of drain

* vpc level
Xvpcsink1 VPC VBN vpcsink1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink unit
Xvpcsink2 vpcsink1 VBN vpcsink2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink3 vpcsink2 VBN vpcsink3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink4 vpcsink3 VBN vpcsink4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink5 vpcsink4 VBN vpcsink5 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink6 vpcsink5 VBN vpcsink6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink7 vpcsink6 VBN vpcsink7 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink8 vpcsink7 VBN vpcsink8 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink9 vpcsink8 VBN vpcsink9 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpcsink10 vpcsink9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvpctop vpcmid VPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long device on the cascode gate, leaves the source unit 0.15 V of drain
Xvpcdiode1 vpcstack1 VPC vpcmid VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode unit, ten in series
Xvpcdiode2 vpcstack2 VPC vpcstack1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode3 vpcstack3 VPC vpcstack2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode4 vpcstack4 VPC vpcstack3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode5 vpcstack5 VPC vpcstack4 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode6 vpcstack6 VPC vpcstack5 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode7 vpcstack7 VPC vpcstack6 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode8 vpcstack8 VPC vpcstack7 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode9 vpcstack9 VPC vpcstack8 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvpcdiode10 VPC VPC vpcstack9 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vref set point, vdd less the row follower vsg less 0.2 V
Xdrop1 VDD drop1 VDD sky130_fd_pr__res_high_po w=0.35 l=120 ; 500 kohm in four, 0.2 V at 0.4 uA
Xdrop2 drop1 drop2 VDD sky130_fd_pr__res_high_po w=0.35 l=120
Xdrop3 drop2 drop3 VDD sky130_fd_pr__res_high_po w=0.35 l=120
Xdrop4 drop3 replsrc VDD sky130_fd_pr__res_high_po w=0.35 l=120
Xreplica refset refset replsrc replsrc sky130_fd_pr__pfet_01v8_lvt w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; follower density at a fifth of its current
Xlevelsource1 levelsrcmid1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source unit, 0.1 uA
Xlevelsource2 levelsrcmid2 VPB levelsrcmid1 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource3 levelsrcmid3 VPB levelsrcmid2 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource4 levelsrcmid4 VPB levelsrcmid3 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource5 levelsrcmid5 VPB levelsrcmid4 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource6 levelsrcmid6 VPB levelsrcmid5 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource7 levelsrcmid7 VPB levelsrcmid6 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource8 levelsrcmid8 VPB levelsrcmid7 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource9 levelsrcmid9 VPB levelsrcmid8 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevelsource10 levelgate VPB levelsrcmid9 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlevel levelgate levelgate refset VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one twentieth of the output device
Xsetcasc refset VCN setcascmid VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode unit, holds the sink current at the top of the range
Xsetsink1 setcascmid VBN setsinkmid1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two sink units in series, 0.5 uA
Xsetsink2 setsinkmid1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref output
Xout VDD levelgate VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA with gmb gives 16 kohm, 0.5 mV for the full dump current
Xoutcasc VREF VCN outmid VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink outmid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two sink units, 2 uA

* vref decoupling and filter
Xvrefcap VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1 ; 1 pF, holds vref against dump steering edges
Xpseudoa pseudomid VREF VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt pair at zero vgs, 0.4 Gohm at ff and 70 C and 6 Tohm at ss and 0 C, so leakage offsets stay in microvolts
Xpseudob pseudomid VREF_F VREF_F VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfiltcap VREF_F VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=9 mult=9 ; 13 pF, 11.7 pF on the low cap corner, corner far below 1 kHz

* startup short
* the switch well sits on vref so its junction at vref_f has no bias and leaks nothing into the filter
Xshort VREF_F startn VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 pF settles in well under a frame
Xstartp startn STARTUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
Xstartn startn STARTUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias line decoupling
* the ctia cascodes kick VCN when its output slews into reset, so VCN carries 4 pF
* noise on VPB moves the frozen clamp level and the cds buffer output the same way, so VPB is
* filtered; more on these lines delays start-up, and more on VBN moves the detector-mode gain
Xvpbcap VPB VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=4 mult=4 ; 8 pF, the clamp level and the cds buffer carry its noise alike
Xvcncap VCN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=2 mult=2 ; 4 pF

* overrange threshold
* A follower and a sink, both on VBN and in weak inversion, set VOVR where the anti-blooming
* clamp would carry 1/3000 of its current at VBN, a few thermal voltages above its level at full
* scale, so the threshold tracks the clamp over process and temperature and loads nothing else.
Xovrfollow VDD VBN VOVR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; ten times the clamp
Xovrsink1 VOVR VBN ovrsink1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit of a tenth of the vbn unit, twenty in series carry 10 nA
Xovrsink2 ovrsink1 VBN ovrsink2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink3 ovrsink2 VBN ovrsink3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink4 ovrsink3 VBN ovrsink4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink5 ovrsink4 VBN ovrsink5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink6 ovrsink5 VBN ovrsink6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink7 ovrsink6 VBN ovrsink7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink8 ovrsink7 VBN ovrsink8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink9 ovrsink8 VBN ovrsink9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink10 ovrsink9 VBN ovrsink10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink11 ovrsink10 VBN ovrsink11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink12 ovrsink11 VBN ovrsink12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink13 ovrsink12 VBN ovrsink13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink14 ovrsink13 VBN ovrsink14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink15 ovrsink14 VBN ovrsink15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink16 ovrsink15 VBN ovrsink16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink17 ovrsink16 VBN ovrsink17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink18 ovrsink17 VBN ovrsink18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink19 ovrsink18 VBN ovrsink19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrsink20 ovrsink19 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xovrcap VOVR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1 ; 1 pF takes the comparator's kickback

* wire estimates
Cw_refset refset VSS 5f
Cw_levelgate levelgate VSS 5f
Cw_replsrc replsrc VSS 5f
Cw_startn startn VSS 5f
Cw_pseudomid pseudomid VSS 5f
Cw_vovr VOVR VSS 5f

.ends bias
