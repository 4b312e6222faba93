khaki-band detect latency and release, a burst at twice the threshold, range L code 8
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* operating points with the integrator empty, the state that raising watch leaves
.nodeset v(xkhaki.xdetector.integ)=0 v(xkhaki.xdetector.idle)={vdd}

.options klu

* the burst starts at zero phase and stops after whole periods
.param tone=1k amplitude=1m burst_on=2m burst_off=22m
vin in_base 0 dc {vdd/2} ac 1
btone in_drive in_base v={(time > burst_on && time < burst_off) ? amplitude * sin(2 * pi * tone * (time - burst_on)) : 0}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_h = 1
alterparam code = 8
reset

ac dec 200 300 3000
let slope = deriv(vdb(out))
meas ac f0 when slope=0 fall=1
meas ac peak max vmag(out)
let cycles = floor(20m * f0 + 0.5)
let off = 2m + cycles / f0
set tone = $&f0
set peak = $&peak
set off = $&off

* nominal thresholds 25, 50, 75 and 100 mVpp at out, each burst at twice its own
foreach level 0 3
  let amplitude = 2 * 25m * ($level + 1) / 2 / $peak
  set amplitude = $&amplitude
  alterparam tone = $tone
  alterparam amplitude = $&amplitude
  alterparam burst_off = $off
  alterparam detect_level = $level
  reset
  save v(detect)
  tran 20u 70m 0 20u
  meas tran rise_$level when v(detect)=0.9 rise=1
  meas tran fall_$level when v(detect)=0.9 fall=1
  let latency_ms = (rise_$level - 2m) * 1e3
  let release_ms = (fall_$level - $off) * 1e3
  echo "level $level, burst $amplitude V at the input"
  echo "latency_ms = $&latency_ms"
  echo "release_ms = $&release_ms"
end
.endc
.end
