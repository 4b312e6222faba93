khaki-band f0 at range L codes 2 and 8, quiet low and high, for one mismatch sample
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2} ac 1
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.options klu

.control
set num_threads=1
alterparam range_h = 0
alterparam code = 2
reset
ac dec 500 80 800
let slope = deriv(vdb(out))
meas ac f0_l2 when slope=0 fall=1

alterparam code = 8
reset
ac dec 500 300 3000
let slope = deriv(vdb(out))
meas ac f0_l8 when slope=0 fall=1

* the same sample in quiet mode
alterparam quiet_h = 1
alterparam code = 2
reset
ac dec 500 80 800
let slope = deriv(vdb(out))
meas ac f0_quiet_l2 when slope=0 fall=1

alterparam code = 8
reset
ac dec 500 300 3000
let slope = deriv(vdb(out))
meas ac f0_quiet_l8 when slope=0 fall=1
.endc
.end
