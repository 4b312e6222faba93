.subckt bias_dac iref code0 code1 code2 code3 watch idac vref vref1 vref2 vraw vbuf vgate vdet vdd vss

* reference diode, 120 units
xrefa iref iref vdd bias_dac_pgroup
xrefb iref iref vdd bias_dac_pgroup
xrefc iref iref vdd bias_dac_pgroup
xrefd iref iref vdd bias_dac_pgroup
xrefe iref iref vdd bias_dac_pgroup
xreff iref iref vdd bias_dac_pgroup
xrefg iref iref vdd bias_dac_pgroup
xrefh iref iref vdd bias_dac_pgroup
xrefi iref iref vdd bias_dac_ppair
xrefj iref iref vdd bias_dac_ppair
xrefk iref iref vdd bias_dac_ppair
xrefl iref iref vdd bias_dac_ppair

* binary legs
xbin0a bin0 iref vdd bias_dac_ppair

xbin1a bin1 iref vdd bias_dac_ppair
xbin1b bin1 iref vdd bias_dac_ppair

xbin2a bin2 iref vdd bias_dac_ppair
xbin2b bin2 iref vdd bias_dac_ppair
xbin2c bin2 iref vdd bias_dac_ppair
xbin2d bin2 iref vdd bias_dac_ppair

xbin3a bin3 iref vdd bias_dac_ppair
xbin3b bin3 iref vdd bias_dac_ppair
xbin3c bin3 iref vdd bias_dac_ppair
xbin3d bin3 iref vdd bias_dac_ppair
xbin3e bin3 iref vdd bias_dac_ppair
xbin3f bin3 iref vdd bias_dac_ppair
xbin3g bin3 iref vdd bias_dac_ppair
xbin3h bin3 iref vdd bias_dac_ppair

* code switches
* minimum width and 2 um long for leakage
* Every source sits on idac, so an off switch is held at a vgs of -0.2 V or lower.
xsw0 bin0 code0 idac vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1 bin1 code1 idac vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2 bin2 code2 idac vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3 bin3 code3 idac vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* idac offset
* A tenth of a code unit is taken off idac. f0 over target rises at the low codes, most of all
* when hot, and the offset trims the rise at code 2 by 5% while code 15 moves by under 1%.
xoffa offsw iref vdd bias_dac_punit
xoffon offsw offtap code0 code1 code2 code3 vss bias_dac_awake
xoffdiode offtap offtap vss vss bias_dac_nfive
xoffsink idac offtap vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer bias, 2.52 nA tap times twenty
* Each fixed tap passes four parallel code switches, so it stops at code 0 and the sinks and
* the buffer follow it down.
xbtapa btapsw iref vdd bias_dac_ppair
xbtapb btapsw iref vdd bias_dac_ppair
xbtapc btapsw iref vdd bias_dac_ppair
xbtapon btapsw btap code0 code1 code2 code3 vss bias_dac_awake
* same unit as the sinks
xbdiode btap btap vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsinka vbuf btap vss vss bias_dac_nfive
xbsinkb vbuf btap vss vss bias_dac_nfive
xbsinkc vbuf btap vss vss bias_dac_nfive
xbsinkd vbuf btap vss vss bias_dac_nfive
* two buffer units at 25 nA each, copied by the buffer's own units
* One unit alone would be 1 um2, and its mismatch would move the whole buffer by about 18%.
xbufa vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufb vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector tap, 1.68 nA into the detector's own diode
* It passes the code switches and then a switch gated by watch, so the detector stops with watch
* low or at code 0.
xdtapa dtapsw iref vdd bias_dac_ppair
xdtapb dtapsw iref vdd bias_dac_ppair
xdtapon dtapsw dtapon code0 code1 code2 code3 vss bias_dac_awake
xdwatch dtapon watch vdet vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vref taps, 1.68 nA through the gate bias and 1.68 nA straight into the diode
xvtopa vtopsw iref vdd bias_dac_ppair
xvtopb vtopsw iref vdd bias_dac_ppair
xvtopon vtopsw vtop code0 code1 code2 code3 vss bias_dac_awake
xvrawa vrawsw iref vdd bias_dac_ppair
xvrawb vrawsw iref vdd bias_dac_ppair
xvrawon vrawsw vraw code0 code1 code2 code3 vss bias_dac_awake

* gate bias for the pseudo-resistor, stacked on the vref diode
xvgatea vtop vtop vraw vss bias_dac_nseven
xvgateb vtop vtop vraw vss bias_dac_nseven
xvgatec vtop vtop vraw vss bias_dac_nseven
xvgated vtop vtop vraw vss bias_dac_nseven

* 221 um2 for flicker
xvdiode vraw vraw vss vss sky130_fd_pr__nfet_01v8 w=13 l=17 ad=3.77 as=3.77 pd=26.58 ps=26.58

* pseudo-resistor
* It sits at zero vds with the gate bias stack's vgs, so it conducts a fixed fraction of the stack's
* current per UT (about 1.5 GOhm) and the filter's time constant does not move with temperature.
* It keeps the stack's width, so the kit's width term cancels, and it is one device because every
* series node would add a junction leak that pulls vref down.
xvres vraw vtop vref vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filtered copies for the forward inputs
* The feedback pairs' tails swing with the signal and couple onto vref through their gates and
* wells. Each forward pair amplifies its own reference like its input, so each takes a quiet copy.
xvres1 vraw vtop vref1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvres2 vraw vtop vref2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter capacitors
* 7.2 pF puts the corner near 7 Hz and vref within 1 mV in about 80 ms. vref1 has four times
* as much, because the tail noise of stage 1's forward pairs reaches both of their inputs through
* the gate to well capacitance and cancels only while vref1 carries about as much capacitance as v1.
xvcapa vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcapb vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcapc vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcapd vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1a vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1b vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1c vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1d vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1e vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1f vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1g vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1h vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1i vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1j vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1k vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1l vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1m vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1n vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1o vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap1p vref1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap2a vref2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap2b vref2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap2c vref2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvcap2d vref2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* buffer gates held off at code 0
* Without its diode current vbuf would creep up over tens of milliseconds, and the gated
* gates pass through the buffer's sample switch only up to a threshold below vdd.
xbufoff vbuf code0 code1 code2 code3 vdd bias_dac_asleep
xgateoff vgate code0 code1 code2 code3 vdd bias_dac_asleep

.ends bias_dac

.subckt bias_dac_punit d g s
* 16 um2 for matching
xunit d g s s sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_dac_punit

.subckt bias_dac_ppair d g s
xunita d g s bias_dac_punit
xunitb d g s bias_dac_punit
.ends bias_dac_ppair

.subckt bias_dac_pgroup d g s
xpaira d g s bias_dac_ppair
xpairb d g s bias_dac_ppair
xpairc d g s bias_dac_ppair
xpaird d g s bias_dac_ppair
xpaire d g s bias_dac_ppair
xpairf d g s bias_dac_ppair
xpairg d g s bias_dac_ppair
.ends bias_dac_pgroup

.subckt bias_dac_nfive d g s b
* gate bias and buffer sink unit, long for low dibl
xunita d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitb d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitc d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitd d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunite d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac_nfive

.subckt bias_dac_nseven d g s b
* gate bias and buffer sink unit, long for low dibl
xunita d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitb d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitc d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitd d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunite d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitf d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitg d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac_nseven

.subckt bias_dac_awake a b code0 code1 code2 code3 vss
* code switches of a fixed branch, so it conducts at every code but 0
xon0 a code0 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon1 a code1 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon2 a code2 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon3 a code3 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bias_dac_awake

.subckt bias_dac_asleep gate code0 code1 code2 code3 vdd
* pull-up chain, on only when every code pin is low
xoff0 stack0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff1 stack1 code1 stack0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff2 stack2 code2 stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff3 gate code3 stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bias_dac_asleep
