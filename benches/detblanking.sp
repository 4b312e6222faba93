khaki-band detect blanking after each pin change with watch high, code 2, lowest level, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* operating points with the integrator empty, the state that raising watch leaves
.nodeset v(xkhaki.xdetector.integ)=0 v(xkhaki.xdetector.idle)={vdd}

* gear, because trapezoidal steps ring on the range pin once the steps grow long
* gmin well under its default, because the servo's copies carry about 0.3 pA, and 1e-12 S on
* every junction pulled the servo off vo2 on the flat macro at tt
.options method=gear klu gmin=1e-15

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_h = 1
alterparam code = 2
alterparam detect_level = 0
reset
op
let supply = v(vdd)
set supply = $&supply
destroy all

* the blanking time is the last moment detect is high within 160 ms of the change
* changes: 1 range L to H and back, 2 quiet low to high and back, 3 code 0 to 2, 4 watch rising
foreach change 1 2 3 4
  if $change = 3
    alterparam code_before = 0
    alterparam code_change = 1m
  end
  * Watch falls at 1 ms and rises 20 ms later. An operating point with watch low failed to
  * converge on the flat macro at ss_cold, and the transient then started from ngspice's
  * unsettled transient op, so the held state is reached from a settled one instead.
  if $change = 4
    alterparam code_before = -1
    alterparam watch_before = 1
    alterparam watch_h = 0
    alterparam watch_change = 1m
    alterparam watch_width = 20m
  end
  reset
  set starts = ( 1m )
  set stop = 161m
  if $change = 4
    set starts = ( 21m )
    set stop = 181m
  end
  if $change = 1
    alter @vrange[pwl] = [ 0 0 1m 0 1.00001m $supply 161m $supply 161.00001m 0 ]
    set starts = ( 1m 161m )
    set stop = 321m
  end
  if $change = 2
    alter @vquiet[pwl] = [ 0 0 1m 0 1.00001m $supply 161m $supply 161.00001m 0 ]
    set starts = ( 1m 161m )
    set stop = 321m
  end
  save v(detect)
  tran 10u $stop 0 100u
  let high = v(detect) gt 0.9
  foreach start $starts
    let inside = (time ge $start) * (time lt $start + 160m)
    let last = vecmax(time * high * inside)
    let blanking_ms = ((last gt 0) * last - (last gt 0) * $start) * 1e3
    let during = vecmax(high * inside)
    echo "change $change at $start s, detect high during the window: $&during"
    echo "blanking_ms = $&blanking_ms"
  end
  let end_high = high[length(high) - 1]
  echo "detect high at the end: $&end_high"
end
.endc
.end
