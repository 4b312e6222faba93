.subckt bias_mirror idac range quiet pb1fl pb1fh pb1fq pb1bl pb1bh pb1bq pb2fl pb2fh pb2bl pb2bh vdd vss

* input diode
xdin_1 idac idac vss bias_mirror_unit  $ 384 um2 for flicker and matching
xdin_2 idac idac vss bias_mirror_unit
xdin_3 idac idac vss bias_mirror_unit
xdin_4 idac idac vss bias_mirror_unit
xdin_5 idac idac vss bias_mirror_unit
xdin_6 idac idac vss bias_mirror_unit
xdin_7 idac idac vss bias_mirror_unit
xdin_8 idac idac vss bias_mirror_unit
xdin_9 idac idac vss bias_mirror_unit
xdin_10 idac idac vss bias_mirror_unit
xdin_11 idac idac vss bias_mirror_unit
xdin_12 idac idac vss bias_mirror_unit
xdin_13 idac idac vss bias_mirror_unit
xdin_14 idac idac vss bias_mirror_unit
xdin_15 idac idac vss bias_mirror_unit
xdin_16 idac idac vss bias_mirror_unit

* fan-out legs, one unit each, always on
xleg1fl_1 pb1fl idac vss bias_mirror_unit  $ 9/16 of idac
xleg1fl_2 pb1fl idac vss bias_mirror_unit
xleg1fl_3 pb1fl idac vss bias_mirror_unit
xleg1fl_4 pb1fl idac vss bias_mirror_unit
xleg1fl_5 pb1fl idac vss bias_mirror_unit
xleg1fl_6 pb1fl idac vss bias_mirror_unit
xleg1fl_7 pb1fl idac vss bias_mirror_unit
xleg1fl_8 pb1fl idac vss bias_mirror_unit
xleg1fl_9 pb1fl idac vss bias_mirror_unit
xleg1bl_1 pb1bl idac vss bias_mirror_unit
xleg2fl_1 pb2fl idac vss bias_mirror_unit
xleg2fl_2 pb2fl idac vss bias_mirror_unit
xleg2fl_3 pb2fl idac vss bias_mirror_unit
xleg2fl_4 pb2fl idac vss bias_mirror_unit
xleg2fl_5 pb2fl idac vss bias_mirror_unit
xleg2fl_6 pb2fl idac vss bias_mirror_unit
xleg2bl_1 pb2bl idac vss bias_mirror_unit
xleg2bl_2 pb2bl idac vss bias_mirror_unit  $ stage 2's feedback L tail runs at 2/16 of idac, for its dumped stacks

* fan-out legs of the h segments, behind the range switches
xleg1fh_1 sw1fh idac vss bias_mirror_unit  $ 24/16 of idac, range H centred on its own
xleg1fh_2 sw1fh idac vss bias_mirror_unit
xleg1fh_3 sw1fh idac vss bias_mirror_unit
xleg1fh_4 sw1fh idac vss bias_mirror_unit
xleg1fh_5 sw1fh idac vss bias_mirror_unit
xleg1fh_6 sw1fh idac vss bias_mirror_unit
xleg1fh_7 sw1fh idac vss bias_mirror_unit
xleg1fh_8 sw1fh idac vss bias_mirror_unit
xleg1fh_9 sw1fh idac vss bias_mirror_unit
xleg1fh_10 sw1fh idac vss bias_mirror_unit
xleg1fh_11 sw1fh idac vss bias_mirror_unit
xleg1fh_12 sw1fh idac vss bias_mirror_unit
xleg1fh_13 sw1fh idac vss bias_mirror_unit
xleg1fh_14 sw1fh idac vss bias_mirror_unit
xleg1fh_15 sw1fh idac vss bias_mirror_unit
xleg1fh_16 sw1fh idac vss bias_mirror_unit
xleg1fh_17 sw1fh idac vss bias_mirror_unit
xleg1fh_18 sw1fh idac vss bias_mirror_unit
xleg1fh_19 sw1fh idac vss bias_mirror_unit
xleg1fh_20 sw1fh idac vss bias_mirror_unit
xleg1fh_21 sw1fh idac vss bias_mirror_unit
xleg1fh_22 sw1fh idac vss bias_mirror_unit
xleg1fh_23 sw1fh idac vss bias_mirror_unit
xleg1fh_24 sw1fh idac vss bias_mirror_unit
xleg1bh_1 sw1bh idac vss bias_mirror_unit
xleg2fh_1 sw2fh idac vss bias_mirror_unit
xleg2fh_2 sw2fh idac vss bias_mirror_unit
xleg2fh_3 sw2fh idac vss bias_mirror_unit
xleg2fh_4 sw2fh idac vss bias_mirror_unit
xleg2fh_5 sw2fh idac vss bias_mirror_unit
xleg2fh_6 sw2fh idac vss bias_mirror_unit
xleg2bh_1 sw2bh idac vss bias_mirror_unit
xrange1fh pb1fh range sw1fh vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrange1bh pb1bh range sw1bh vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrange2fh pb2fh range sw2fh vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrange2bh pb2bh range sw2bh vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fan-out legs of the quiet segments, behind switches gated by quiet
xleg1fq_1 sw1fq idac vss bias_mirror_unit  $ 27/16 of idac into three diode units
xleg1fq_2 sw1fq idac vss bias_mirror_unit
xleg1fq_3 sw1fq idac vss bias_mirror_unit
xleg1fq_4 sw1fq idac vss bias_mirror_unit
xleg1fq_5 sw1fq idac vss bias_mirror_unit
xleg1fq_6 sw1fq idac vss bias_mirror_unit
xleg1fq_7 sw1fq idac vss bias_mirror_unit
xleg1fq_8 sw1fq idac vss bias_mirror_unit
xleg1fq_9 sw1fq idac vss bias_mirror_unit
xleg1fq_10 sw1fq idac vss bias_mirror_unit
xleg1fq_11 sw1fq idac vss bias_mirror_unit
xleg1fq_12 sw1fq idac vss bias_mirror_unit
xleg1fq_13 sw1fq idac vss bias_mirror_unit
xleg1fq_14 sw1fq idac vss bias_mirror_unit
xleg1fq_15 sw1fq idac vss bias_mirror_unit
xleg1fq_16 sw1fq idac vss bias_mirror_unit
xleg1fq_17 sw1fq idac vss bias_mirror_unit
xleg1fq_18 sw1fq idac vss bias_mirror_unit
xleg1fq_19 sw1fq idac vss bias_mirror_unit
xleg1fq_20 sw1fq idac vss bias_mirror_unit
xleg1fq_21 sw1fq idac vss bias_mirror_unit
xleg1fq_22 sw1fq idac vss bias_mirror_unit
xleg1fq_23 sw1fq idac vss bias_mirror_unit
xleg1fq_24 sw1fq idac vss bias_mirror_unit
xleg1fq_25 sw1fq idac vss bias_mirror_unit
xleg1fq_26 sw1fq idac vss bias_mirror_unit
xleg1fq_27 sw1fq idac vss bias_mirror_unit
xleg1bq_1 sw1bq idac vss bias_mirror_unit
xquiet1fq pb1fq quiet sw1fq vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquiet1bq pb1bq quiet sw1bq vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail bias diodes, one per segment
xd1fl_1 pb1fl pb1fl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one forward tail unit
xd1fh_1 pb1fh pb1fh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2fl_1 pb2fl pb2fl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2fh_1 pb2fh pb2fh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1bl_1 pb1bl pb1bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feedback tail units
xd1bl_2 pb1bl pb1bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bl_3 pb1bl pb1bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bl_4 pb1bl pb1bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bl_5 pb1bl pb1bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bl_6 pb1bl pb1bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bh_1 pb1bh pb1bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bh_2 pb1bh pb1bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bh_3 pb1bh pb1bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_1 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_2 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_3 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_4 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_5 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_6 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_7 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_8 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bl_9 pb2bl pb2bl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1fq_1 pb1fq pb1fq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1fq_2 pb1fq pb1fq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1fq_3 pb1fq pb1fq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1bq_1 pb1bq pb1bq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bq_2 pb1bq pb1bq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bq_3 pb1bq pb1bq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bq_4 pb1bq pb1bq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bq_5 pb1bq pb1bq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bq_6 pb1bq pb1bq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bh_1 pb2bh pb2bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bh_2 pb2bh pb2bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bh_3 pb2bh pb2bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* h diodes held at vdd in range L
* Once its leg is switched off an h diode would discharge its tail gates only by its own falling
* current, over tens of milliseconds. The pull-up takes it to vdd at once, and the tail clamps hold
* the pairs off against junction leakage.
xoff1fh pb1fh range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff1bh pb1bh range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff2fh pb2fh range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff2bh pb2bh range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* quiet diodes held at vdd while quiet is low
xoff1fq pb1fq quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff1bq pb1bq quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42



* stage 2's feedback tail bias held to vdd
* Wiring beside the tail couples the tail's swing into this high-impedance gate, which
* would move the tail current with the signal.
xdecouple pb2bl vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias_mirror

* mirror unit with its own cascode
* The upper device is 16 times wider, so it holds the lower one's drain near 2.8 UT in the
* input diode and in every leg alike, and the ratio no longer moves with the leg's drain voltage.
.subckt bias_mirror_unit d g s
xlower inner g s s sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupper d g inner s sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_mirror_unit
