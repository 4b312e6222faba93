.include bias_dac.sp
.include c4_core.sp
.include buffer.sp
.include detector.sp

.subckt khaki_band in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd vss
xdac iref code0 code1 code2 code3 watch idac vref vref1 vref2 vraw vbuf vgate vdet vdd vss bias_dac
xcore in vo2 idac range quiet vref vref1 vref2 vdd vss c4_core
xbuffer vo2 out vbuf vgate sample vdd vss buffer
xdetector vo2 vraw vdet watch level0 level1 code0 code1 code2 code3 detect vdd vss detector
.ends khaki_band
