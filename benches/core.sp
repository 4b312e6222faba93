c4_core alone at range L code 8, peak gain from input to vo2
.include ../ip/c4_core.sp
.include ../ip/buffer.sp

xcore in vo2 idac range quiet vref vref1 vref2 vdd 0 c4_core
xbuffer vo2 out vbuf vgate sample vdd 0 buffer
cadc out 0 4p

vdd vdd 0 {vdd}
rsample vdd sample 1k

* code 8 of the dac, less its tenth-unit offset, PTAT like the host's reference
bidac vdd idac i={7.9*50n/60*(temper+273.15)/300.15}

* the buffer's bias diode at its 50 nA
xbiasa vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasb vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbuf vbuf 0 i={50n*(temper+273.15)/300.15}

vref vref 0 0.352
vref1 vref1 0 0.352
vref2 vref2 0 0.352
rrange range 0 1k
rquiet quiet 0 1k

vin in_drive 0 dc {vdd/2} ac 1
rin in_drive in 10k

.control
set num_threads=1
ac dec 500 300 3000
let peak = vecmax(vdb(vo2))
echo "peak_gain_db = $&peak"
.endc
.end
