khaki-band supply current at range H code 15 with the input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam code = 15
alterparam range_h = 1
reset

* the host's reference current flows in through vdd too and is taken off
tran 1u 3m 0 2u
meas tran supply avg i(vdd) from=2m to=3m
meas tran reference avg i(viref) from=2m to=3m
let idd_ua = (-supply - reference) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
