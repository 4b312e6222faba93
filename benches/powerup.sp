khaki-band start-up from a dead supply, range L code 2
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

* every node starts at 0 V and the supply ramps up in 10 us
alterparam supply_start = 0
reset
tran 10u 200m 0 100u uic
let vref_error = abs(v(xkhaki.vref) - $vref_final)
let out_error = abs(v(out) - $out_final)
meas tran vref_time when vref_error=1m cross=last
meas tran out_time when out_error=1m cross=last
let settle_ms = vref_time * 1000
echo "vref within 1 mV after $&settle_ms ms"
echo "settle_ms = $&settle_ms"
let settle_ms = out_time * 1000
echo "out within 1 mV after $&settle_ms ms"
echo "settle_ms = $&settle_ms"
.endc
.end
