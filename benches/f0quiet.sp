khaki-band f0 and peak gain at every code of range L in quiet mode, and quiet misused in range H
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2} ac 1
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.options klu
.save v(out)

.control
set num_threads=1
alterparam range_h = 0
alterparam quiet_h = 1
set f0_last = 0
foreach n 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $n
  reset
  let target = $n * 125
  * two decades, so a code far off its target still shows its peak
  let fstart = target / 10
  let fstop = target * 10
  ac dec 200 $&fstart $&fstop

  * f0 where the slope of the gain crosses zero, so it falls between points
  let slope = deriv(vdb(out))
  meas ac f0 when slope=0 fall=1
  meas ac peak max vdb(out)
  wrdata response_quiet_0$n vdb(out)
  let ratio = f0 / target
  echo "quiet_range 0 code $n: f0 $&f0 Hz"
  echo "f0_quiet_ratio = $&ratio"
  echo "peak_gain_quiet_db = $&peak"
  if $f0_last > 0
    let rise = f0 / $f0_last
    echo "f0_quiet_step = $&rise"
  end
  set f0_last = $&f0
  destroy all
end

* quiet high in range H, a misuse named in the datasheet, printed only
alterparam code = 8
alterparam range_h = 1
alterparam quiet_h = 1
reset
ac dec 200 100 100k
let slope = deriv(vdb(out))
meas ac misuse_f0_hz when slope=0 fall=1
meas ac misuse_peak_gain_db max vdb(out)
echo "misuse_f0_hz = $&misuse_f0_hz"
echo "misuse_peak_gain_db = $&misuse_peak_gain_db"
.endc
.end
