* back, extracted by Magic
.subckt back inp outp bias vdd vss
X0 vdd inp outp vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 inp vss 30f
C1 outp vss 40f
C2 bias vdd 2f
C3 inp bias
+ 0.5f
.ends
