khaki-band detect in silence after watch rises, range L code 8, lowest level, one mismatch sample
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* gear, because one trapezoidal step of some 20 us while vbp settles after watch rises swings idle
* across the output inverter's threshold and raises detect for tens of us, which finer steps do not
.options method=gear klu

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_h = 1
alterparam watch_before = 0
alterparam watch_change = 1m
alterparam code = 8
alterparam detect_level = 0
reset

* watch rises at 1 ms from the held state, servo at vraw and integrator empty
* The servo settles with a time constant near 10 ms at tt, so detects in silence are counted from
* 60 ms after watch rises. The record runs 10 ms past the 150 ms limit, so that a detect still
* high at its end reads as 160 ms.
save v(detect) v(xkhaki.vo2) v(xkhaki.xdetector.vservo) v(xkhaki.xdetector.integ)
tran 10u 161m 0 100u

let high = v(detect) gt 0.9
let after = time - 1m
let last = vecmax(time * high)
let watch_blanking_ms = 0
if last gt 0
  let watch_blanking_ms = (last - 1m) * 1e3
end

* rising edges after watch rises, and those in the settled window, where a start already high
* counts as one
let rises = 0
let count = 0
let settled = 0
let k = 1
while k < length(high)
  let edge = high[k] gt high[k - 1]
  let rises = rises + edge * (after[k] gt 0)
  if after[k] ge 60m
    if settled = 0
      let settled = 1
      let count = high[k - 1]
    end
    let count = count + edge
  end
  let k = k + 1
end

let last_point = length(high) - 1
let servo_step_mv = (v(xkhaki.xdetector.vservo)[last_point] - v(xkhaki.xdetector.vservo)[0]) * 1e3
let integ_peak = vecmax(v(xkhaki.xdetector.integ))
echo "servo moved $&servo_step_mv mV after watch rose, integrator peak $&integ_peak V"

* the servo's gate against vo2 shows each sample's offset, which the servo has nulled
let servo_offset_mv = (v(xkhaki.xdetector.vservo)[last_point] - v(xkhaki.vo2)[last_point]) * 1e3
echo "servo_offset_mv = $&servo_offset_mv"
echo "watch_blanking_ms = $&watch_blanking_ms"
echo "watch_rises = $&rises"
echo "false_detects = $&count"
.endc
.end
