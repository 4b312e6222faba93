khaki-band THD at 200 mVpp output at f0, range L code 8, quiet low and high
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

.param tone=1k amplitude=1m
vin in_drive 0 dc {vdd/2} ac 1 sin({vdd/2} {amplitude} {tone})
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.options klu
.save v(out)

.control
set num_threads=1
alterparam range_h = 0

* quiet low, then high
foreach quiet 0 1
  set prefix = ""
  if $quiet = 1
    set prefix = "quiet_"
  end
  alterparam code = 8
  alterparam quiet_h = $quiet
  alterparam tone = 1k
  alterparam amplitude = 1m
  reset

  * f0 and gain from a sweep
  ac dec 500 300 3000
  let slope = deriv(vdb(out))
  meas ac f0 when slope=0 fall=1
  let response = mag(v(out))
  meas ac gain find response at=$&f0
  let drive = 0.1 / gain
  echo "f0 $&f0 Hz, gain $&gain, drive $&drive V"

  * ten periods to settle, four to measure
  alterparam tone = $&f0
  alterparam amplitude = $&drive
  reset
  let period = 1 / f0
  let step = period / 400
  let stop = 14 * period
  let settle = 10 * period - step / 2
  let finish = stop - step / 2
  set f0 = $&f0
  set settle = $&settle
  set finish = $&finish
  tran $&step $&stop 0 $&step
  linearize v(out)

  * harmonics by a discrete Fourier transform over whole periods
  let window = (time gt $settle) * (time lt $finish)
  let weight = mean(window)
  let signal = v(out) - mean(v(out) * window) / weight
  let fundamental = 0
  let harmonics = 0
  let k = 1
  while k <= 9
    let phase = 2 * pi * k * $f0 * time
    let re = mean(signal * cos(phase) * window) / weight
    let im = mean(signal * sin(phase) * window) / weight
    let power = re * re + im * im
    echo "{$prefix}harmonic $&k $&power"
    if k = 1
      let fundamental = power
    else
      let harmonics = harmonics + power
    end
    let k = k + 1
  end
  let swing = 4 * sqrt(fundamental)
  let thd_db = 10 * log10(harmonics / fundamental)
  echo "output swing $&swing Vpp"
  if $quiet = 0
    echo "thd_db = $&thd_db"
  else
    echo "thd_quiet_db = $&thd_db"
  end
  destroy all
end
.endc
.end
