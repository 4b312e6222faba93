khaki-band detect in silence with watch high, range L code 8, lowest level, one mismatch sample
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* operating points with the integrator empty, the state that raising watch leaves
.nodeset v(xkhaki.xdetector.integ)=0 v(xkhaki.xdetector.idle)={vdd}

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_h = 1
alterparam code = 8
alterparam detect_level = 0
reset

* the operating point is the state long after watch rose, servo settled
save v(detect) v(xkhaki.vo2) v(xkhaki.xdetector.vservo)
tran 10u 40m 0 100u
let high = v(detect) gt 0.9
let count = high[0]
let k = 1
while k < length(high)
  let count = count + (high[k] gt high[k - 1])
  let k = k + 1
end
* the servo's gate against vo2 shows each sample's offset, which the servo has nulled
let servo_offset_mv = (v(xkhaki.xdetector.vservo)[0] - v(xkhaki.vo2)[0]) * 1e3
echo "servo_offset_mv = $&servo_offset_mv"
echo "false_detects = $&count"
.endc
.end
