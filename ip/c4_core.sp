.include c4_stage1.sp
.include c4_stage2.sp
.include bias_mirror.sp

.subckt c4_core in vo2 idac range quiet vref vref1 vref2 vdd vss

* pb<stage><f|b><l|h|q>: tail bias of the forward and feedback ota segments
xstage1 in vo1 vo1 vref vref1 range quiet pb1fl pb1fh pb1fq pb1bl pb1bh pb1bq vdd vss c4_stage1
xstage2 vo1 vo2 vo2 vref vref2 range pb2fl pb2fh pb2bl pb2bh vdd vss c4_stage2
xbias idac range quiet pb1fl pb1fh pb1fq pb1bl pb1bh pb1bq pb2fl pb2fh pb2bl pb2bh vdd vss bias_mirror

.ends c4_core
