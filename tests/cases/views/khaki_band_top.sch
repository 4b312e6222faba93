v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {khaki_band.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -160 -110 0 0 {name=p1 lab=net_in}
C {opin.sym} 160 -20 0 0 {name=p2 lab=net_out}
C {ipin.sym} -160 -90 0 0 {name=p3 lab=net_code0}
C {ipin.sym} -160 -70 0 0 {name=p4 lab=net_code1}
C {ipin.sym} -160 -50 0 0 {name=p5 lab=net_code2}
C {ipin.sym} -160 -30 0 0 {name=p6 lab=net_code3}
C {ipin.sym} -160 -10 0 0 {name=p7 lab=net_range}
C {ipin.sym} -160 10 0 0 {name=p8 lab=net_sample}
C {ipin.sym} -160 30 0 0 {name=p9 lab=net_quiet}
C {ipin.sym} -160 50 0 0 {name=p10 lab=net_watch}
C {ipin.sym} -160 70 0 0 {name=p11 lab=net_level0}
C {ipin.sym} -160 90 0 0 {name=p12 lab=net_level1}
C {opin.sym} 160 20 0 0 {name=p13 lab=net_detect}
C {ipin.sym} -160 110 0 0 {name=p14 lab=net_iref}
C {iopin.sym} 0 -150 3 0 {name=p15 lab=net_vdd}
C {iopin.sym} 0 150 1 0 {name=p16 lab=net_vss}
