khaki-band wake-up from code 0 to code 2, range L, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.save v(out) v(xkhaki.vref)

.control
set num_threads=1
alterparam code = 2
alterparam range_h = 0
reset
op
let vref_final = v(xkhaki.vref)
let out_final = v(out)
set vref_final = $&vref_final
set out_final = $&out_final
destroy all

* powered down long enough for the operating point at code 0, then code 2 from 1 ms
alterparam code_before = 0
alterparam code_change = 1m
reset
tran 10u 201m 0 100u
let vref_error = abs(v(xkhaki.vref) - $vref_final)
let out_error = abs(v(out) - $out_final)
meas tran vref_time when vref_error=1m cross=last
meas tran out_time when out_error=1m cross=last
let wake_ms = (vref_time - 1m) * 1000
echo "vref within 1 mV after $&wake_ms ms"
echo "wake_ms = $&wake_ms"
let wake_ms = (out_time - 1m) * 1000
echo "out within 1 mV after $&wake_ms ms"
echo "wake_ms = $&wake_ms"
.endc
.end
