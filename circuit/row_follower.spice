* row follower: lvt pmos source follower with its well at its source, and the row switch
.subckt row_follower VDD VSS IN COL ROW_N
XMF SRC IN VSS SRC sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt keeps COL under VDD-0.15 at ss, L=1 for 1/f noise, VREF replica density
XMR COL ROW_N SRC VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; row switch, 2 uA through a few kOhm costs millivolts
.ends row_follower
