khaki-band settling after a change of range at code 2, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* gear, because trapezoidal steps ring on the range pin once the steps grow long
.options reltol=1e-4 method=gear

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam code = 2

* steady state in each range
* The tails are probed by their names in the extracted core, which is flat (xstage1_tailfh).
foreach band 1 0
  alterparam range_h = $band
  reset
  op
  let vo2 = v(xkhaki.vo2)
  let tail1f = v(xkhaki.xcore.xstage1_tailfh)
  let tail1b = v(xkhaki.xcore.xstage1_tailbh)
  let tail2f = v(xkhaki.xcore.xstage2_tailfh)
  let tail2b = v(xkhaki.xcore.xstage2_tailbh)
  let level = v(vdd)
  set final$band = $curplot
  set level = $&level
end

* range L, H from 1 ms, L again from 201 ms, 10 ns edges
alter @vrange[pwl] = [ 0 0 1m 0 1.00001m $level 201m $level 201.00001m 0 ]
save v(xkhaki.vo2) v(xkhaki.xcore.xstage1_tailfh) v(xkhaki.xcore.xstage1_tailbh) v(xkhaki.xcore.xstage2_tailfh) v(xkhaki.xcore.xstage2_tailbh)
tran 10u 401m 0 50u
let vo2 = v(xkhaki.vo2)
let tail1f = v(xkhaki.xcore.xstage1_tailfh)
let tail1b = v(xkhaki.xcore.xstage1_tailbh)
let tail2f = v(xkhaki.xcore.xstage2_tailfh)
let tail2b = v(xkhaki.xcore.xstage2_tailbh)

* time from each edge to the last sample outside the tolerance
foreach band 1 0
  if $band = 1
    echo "range L to H"
    let start = 1m
    set final = $final1
  else
    echo "range H to L"
    let start = 201m
    set final = $final0
  end
  let window = (time ge start) * (time le start + 200m)

  let error = abs(vo2 - {$final}.vo2)
  let settle_ms = (vecmax(time * window * (error gt 1m)) - start) * 1000
  let settle_ms = settle_ms * (settle_ms gt 0)
  echo "  vo2 within 1 mV after $&settle_ms ms"
  echo "settle_ms = $&settle_ms"

  * A pair's current moves by 1.4% per 0.5 mV on its tail (n UT near 35 mV), which keeps f0
  * within about 1%. A tail also follows its pair's reference, so in range H the figure
  * includes the references' recovery from the switching kick.
  foreach tail tail1f tail1b tail2f tail2b
    let error = abs({$tail} - {$final}.{$tail})
    let settle_ms = (vecmax(time * window * (error gt 0.5m)) - start) * 1000
    let settle_ms = settle_ms * (settle_ms gt 0)
    echo "  $tail within 0.5 mV after $&settle_ms ms"
    echo "settle_ms = $&settle_ms"
  end
end
.endc
.end
