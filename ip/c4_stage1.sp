.subckt c4_stage1 in out ota vref vref1 pbf pbl vdd vss

* coupling and feedback capacitors
xc1_1 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85  $ 10 units
xc1_2 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_3 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_4 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_5 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_6 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_7 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_8 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_9 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc1_10 v1 in sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xc2 v1 out sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85  $ one unit, sets midband gain
cw_v1 v1 vss 20f  $ wiring estimate

* forward ota
xtailf_1 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 units, sixteen times the bias diode
xtailf_2 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_3 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_4 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_5 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_6 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_7 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_8 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_9 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_10 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_11 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_12 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_13 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_14 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_15 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailf_16 tailf pbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp_1 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 34 units a side, narrow for the flattest gm/id
xinp_2 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_3 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_4 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_5 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_6 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_7 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_8 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_9 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_10 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_11 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_12 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_13 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_14 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_15 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_16 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_17 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_18 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_19 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_20 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_21 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_22 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_23 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_24 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_25 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_26 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_27 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_28 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_29 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_30 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_31 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_32 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_33 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinp_34 mirf vref1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_1 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_2 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_3 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_4 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_5 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_6 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_7 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_8 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_9 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_10 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_11 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_12 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_13 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_14 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_15 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_16 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_17 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_18 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_19 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_20 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_21 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_22 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_23 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_24 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_25 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_26 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_27 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_28 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_29 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_30 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_31 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_32 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_33 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinn_34 ota v1 tailf tailf sky130_fd_pr__pfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdiof_1 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 200 um2 a side for flicker
xdiof_2 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_3 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_4 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_5 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_6 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_7 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_8 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_1 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_2 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_3 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_4 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_5 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_6 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_7 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_8 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* feedback ota
xtaill_1 taill pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the bias diode
xtaill_2 taill pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaill_3 taill pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaill_4 taill pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp1 mirl out taill taill sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ long and narrow for flat gm/id
xfbn1 v1 vref taill taill sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdiol_1 mirl mirl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small, keeps the mirror pole far above f0
xoutl_1 v1 mirl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends c4_stage1
