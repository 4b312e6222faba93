.subckt adc_model in hold acq pre vpre vdda vssa

* wiring from the macro's pin to the ADC input
cw_in in vssa 50f

* sample switch
* l=0.18 keeps the off leakage near 1 nA at ff and 70 C, widths for about 3 kOhm at 1 V and ss
xsamplen in acq hold vssa sky130_fd_pr__nfet_01v8 w=30 l=0.18 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsamplep in acqbar hold vdda sky130_fd_pr__pfet_01v8 w=60 l=0.18 ad=17.4 as=17.4 pd=120.6 ps=120.6
xacqinvn acqbar acq vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqinvp acqbar acq vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge switch
xpren vpre pre hold vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep vpre prebar hold vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpreinvn prebar pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreinvp prebar pre vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sample capacitor
* four 1 pF units
xhold0 hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold1 hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold2 hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xhold3 hold vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends adc_model
