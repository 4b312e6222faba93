* front, extracted by Magic
.subckt front inp outp bias vdd vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 inp vss 10f
C1 outp vss 2e-14
C2 outp inp 1f
C3 bias vss 5f
C4 vdd vss 40f
.ends
