.subckt block VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twenty units
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2 ; 400 fF
XR1 IN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
Cw OUT VSS 10f
.ends block
