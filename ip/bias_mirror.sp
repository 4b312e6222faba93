.subckt bias_mirror idac pb1f pb1l pb2f pb2l vdd vss

* input diode
xdin_1 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 384 um2 for flicker and matching
xdin_2 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_3 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_4 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_5 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_6 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_7 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_8 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_9 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_10 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_11 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_12 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_13 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_14 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_15 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin_16 idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fan-out legs
xleg1f_1 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nine units into a single diode unit, 1:16 to the tail
xleg1f_2 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_3 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_4 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_5 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_6 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_7 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_8 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1f_9 pb1f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1l_1_1 pb1l idac leg1l_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack of four
xleg1l_1_2 leg1l_1_1 idac leg1l_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1l_1_3 leg1l_1_2 idac leg1l_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1l_1_4 leg1l_1_3 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_1 pb2f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ five units and a stack of three
xleg2f_2 pb2f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_3 pb2f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_4 pb2f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_5 pb2f idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_6_1 pb2f idac leg2f_6_1 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_6_2 leg2f_6_1 idac leg2f_6_2 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2f_6_3 leg2f_6_2 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_1 pb2l idac leg2l_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack of eight
xleg2l_1_2 leg2l_1_1 idac leg2l_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_3 leg2l_1_2 idac leg2l_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_4 leg2l_1_3 idac leg2l_1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_5 leg2l_1_4 idac leg2l_1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_6 leg2l_1_5 idac leg2l_1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_7 leg2l_1_6 idac leg2l_1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2l_1_8 leg2l_1_7 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail bias diodes
xd1f_1 pb1f pb1f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one tail unit, so the diode costs a sixteenth of the tail
xd1l_1 pb1l pb1l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2f_1 pb2f pb2f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2l_1 pb2l pb2l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_mirror
