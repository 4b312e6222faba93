* khaki_band, extracted by Magic
.subckt khaki_band in out vdd vss
X0 vo2 in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 vdd vo2 out vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 in vss 10f
C1 vo2 vss 2e-14
C2 vo2 in 1f
C3 vb vss 5f
C4 vdd vss 40f
C5 vo2 vss 30f
C6 out vss 40f
C7 vb vdd 2f
C8 vo2 vb 0.5f
C9 vo2 vss 3e-15
C10 vb vss 4f
C11 out vss 6f
C12 in vss 0.25f
.ends
