.include bias_dac.sp
.include c4_core.sp
.include buffer.sp

.subckt khaki_band in out code0 code1 code2 code3 range sample quiet iref vdd vss
xdac iref code0 code1 code2 code3 idac vref vref1 vref2 vbuf vgate vdd vss bias_dac
xcore in vo2 idac range quiet vref vref1 vref2 vdd vss c4_core
xbuffer vo2 out vbuf vgate sample vdd vss buffer
.ends khaki_band
