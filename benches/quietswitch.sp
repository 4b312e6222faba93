khaki-band settling after a change of quiet at range L code 2, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

.options reltol=1e-4 method=gear klu

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam code = 2
alterparam range_h = 0

* steady state with quiet low and high
foreach level 1 0
  alterparam quiet_h = $level
  reset
  op
  let vo2 = v(xkhaki.vo2)
  let supply = v(vdd)
  set final$level = $curplot
  set supply = $&supply
end

* quiet high from 1 ms, low again from 201 ms, 10 ns edges
alter @vquiet[pwl] = [ 0 0 1m 0 1.00001m $supply 201m $supply 201.00001m 0 ]
save v(xkhaki.vo2)
tran 10u 401m 0 50u
let vo2 = v(xkhaki.vo2)

* time from each edge to the last sample more than 1 mV from the final value
foreach level 1 0
  if $level = 1
    echo "quiet low to high"
    let start = 1m
    set final = $final1
  else
    echo "quiet high to low"
    let start = 201m
    set final = $final0
  end
  let window = (time ge start) * (time le start + 200m)
  let error = abs(vo2 - {$final}.vo2)
  let settle_ms = (vecmax(time * window * (error gt 1m)) - start) * 1000
  let settle_ms = settle_ms * (settle_ms gt 0)
  echo "settle_ms = $&settle_ms"
end
.endc
.end
