.subckt c4_stage1 in out ota vref vref1 range pbfl pbfh pbbl pbbh vdd vss
* forward ota, l segment
xinpl_1 mirf vref1 tailfl tailfl sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ two units a side
xinpl_2 mirf vref1 tailfl tailfl sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinnl_1 ota v1 tailfl tailfl sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinnl_2 ota v1 tailfl tailfl sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* forward ota, h segment
xinph_1 mirf vref1 tailfh tailfh sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnh_1 ota v1 tailfh tailfh sky130_fd_pr__pfet_01v8
+ w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback ota
xfbpl_1 mirb out tailbl tailbl c4_stage1_stack
xfbnl_1 v1 vref tailbl tailbl c4_stage1_stack
xfbph_1 mirb out tailbh tailbh sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfbnh_1 v1 vref tailbh tailbh sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtailbh_1 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends c4_stage1

.subckt c4_stage1_stack d g s well
xunit_1 d g n1 well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit_2 n1 g s well sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends c4_stage1_stack
