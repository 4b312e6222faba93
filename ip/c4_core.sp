.include c4_stage1.sp
.include c4_stage2.sp
.include bias_mirror.sp

.subckt c4_core in vo2 idac vref vref1 vdd vss

xstage1 in vo1 vo1 vref vref1 pb1f pb1l vdd vss c4_stage1
xstage2 vo1 vo2 vo2 vref pb2f pb2l vdd vss c4_stage2
xbias idac pb1f pb1l pb2f pb2l vdd vss bias_mirror

.ends c4_core
