.subckt c4_stage2 in out ota vref vref2 range pbfl pbfh pbbl pbbh vdd vss

* coupling and feedback capacitors
xc1_1 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98  $ 9 units
xc1_2 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_3 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_4 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_5 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_6 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_7 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_8 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc1_9 v1 in sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
xc2 v1 out sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98  $ one unit, sets midband gain

* forward ota, l segment
xtailfl_1 tailfl pbfl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units on a one-unit diode fed by 6 legs
xtailfl_2 tailfl pbfl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfl_3 tailfl pbfl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfl_4 tailfl pbfl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinpl_1 mirf vref2 tailfl tailfl sky130_fd_pr__pfet_01v8 w=1.22 l=20 ad=0.354 as=0.354 pd=3.02 ps=3.02  $ w/l of 0.122 a side, 11 nA per square at L2 and 27 C
xinpl_2 mirf vref2 tailfl tailfl sky130_fd_pr__pfet_01v8 w=1.22 l=20 ad=0.354 as=0.354 pd=3.02 ps=3.02
xinnl_1 ota v1 tailfl tailfl sky130_fd_pr__pfet_01v8 w=1.22 l=20 ad=0.354 as=0.354 pd=3.02 ps=3.02
xinnl_2 ota v1 tailfl tailfl sky130_fd_pr__pfet_01v8 w=1.22 l=20 ad=0.354 as=0.354 pd=3.02 ps=3.02

* forward ota, h segment
xtailfh_1 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 7x the l tail, and three units to centre range H
xtailfh_2 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_3 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_4 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_5 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_6 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_7 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_8 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_9 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_10 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_11 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_12 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_13 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_14 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_15 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_16 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_17 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_18 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_19 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_20 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_21 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_22 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_23 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_24 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_25 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_26 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_27 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_28 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_29 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_30 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtailfh_31 tailfh pbfh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinph_1 mirf vref2 tailfh tailfh sky130_fd_pr__pfet_01v8 w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78  $ 7x the l pair's w/l
xinph_2 mirf vref2 tailfh tailfh sky130_fd_pr__pfet_01v8 w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78
xinnh_1 ota v1 tailfh tailfh sky130_fd_pr__pfet_01v8 w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78
xinnh_2 ota v1 tailfh tailfh sky130_fd_pr__pfet_01v8 w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78
xclampfh tailfh range vss tailfh sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the h tail near 0.4 V in range L

* forward mirror load, shared by both segments
xdiof_1 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 100 um2 a side for flicker
xdiof_2 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_3 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiof_4 mirf mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_1 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_2 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_3 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutf_4 ota mirf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* feedback ota, l segment
* the pair is left plain because a degenerated or doublet pair would run below
* the density window, where the pfet's gm/id rises steeply at the fast corner
* Its well sits at vdd, not on its tail. The tail follows the whole swing of vo2, and a well of
* this size on it would charge with that swing and add its second harmonic to the output.
* Each side has a second stack whose drain goes to vss, and the tail carries twice the current, so
* every stack keeps its density and v1 sees the same transconductance, while the tail's fixed
* capacitance is charged by a smaller share of the tail current.
xtailbl_1 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units on a 9-unit diode fed by 2 legs
xtailbl_2 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbl_3 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbl_4 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbl_5 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbl_6 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbl_7 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbl_8 tailbl pbbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbpl_1 mirb out tailbl vdd c4_stage2_stack  $ two stacks a side, 11 nA per square at L2
xfbpl_2 vss out tailbl vdd c4_stage2_stack  $ drain dumped to vss
xfbnl_1 v1 vref tailbl vdd c4_stage2_stack
xfbnl_2 vss vref tailbl vdd c4_stage2_stack  $ drain dumped to vss

* feedback ota, h segment
xtailbh_1 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 units on a 3-unit diode, 6x the l tail for 6x its w/l
xtailbh_2 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_3 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_4 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_5 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_6 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_7 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_8 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_9 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_10 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_11 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_12 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_13 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_14 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_15 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailbh_16 tailbh pbbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbph_1 mirb out tailbh tailbh sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a single unit, since a stack lags by tens of degrees at H f0
xfbnh_1 v1 vref tailbh tailbh sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampbh tailbh range vss tailbh sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback mirror load, small to keep its pole far above f0
* At 200 mVpp on vo2 the pair swings the diode's current from a third of its mean to nearly twice it,
* and the pole moves with it, so the mirror's lag is uneven over the cycle and adds a second harmonic.
* 0.42/5 has a sixth of the gate area of 0.6/20, which keeps the pole further above f0.
xdiob_1 mirb mirb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutb_1 v1 mirb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output load
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7  $ 0.28 pF, against the adc kickback; with the wiring the dumped stacks add to vo2, the load is the same as before

.ends c4_stage2

* feedback pair unit, six 0.5/20 devices in series for w/l of 1/240
.subckt c4_stage2_stack d g s well
xunit_1 d g n1 well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit_2 n1 g n2 well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit_3 n2 g n3 well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit_4 n3 g n4 well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit_5 n4 g n5 well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit_6 n5 g s well sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends c4_stage2_stack
