khaki-band supply current at code 0, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam code = 0
alterparam range_h = 0
reset

* the operating point at code 0 is the state after a long power-down, and the transient
* from it shows that nothing is still settling
tran 10u 4m
meas tran supply avg i(vdd) from=2m to=4m
meas tran reference avg i(viref) from=2m to=4m
let idd_na = (-supply - reference) * 1e9
echo "idd_na = $&idd_na"
.endc
.end
