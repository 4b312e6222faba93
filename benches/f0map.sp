khaki-band f0 and peak gain at every code of both ranges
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
foreach band 0 1
  set f0_last = 0
  foreach n 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $n
    alterparam range_h = $band
    reset
    let target = $n * 125 * (1 + 7 * $band)
    * two decades, so a code far off its target still shows its peak
    let fstart = target / 10
    let fstop = target * 10
    ac dec 200 $&fstart $&fstop

    * f0 where the slope of the gain crosses zero, so it falls between points
    let slope = deriv(vdb(out))
    meas ac f0 when slope=0 fall=1
    meas ac peak max vdb(out)
    wrdata response_$band$n vdb(out)
    let ratio = f0 / target
    echo "range $band code $n: f0 $&f0 Hz"
    echo "f0_ratio = $&ratio"
    echo "peak_gain_db = $&peak"
    if $f0_last > 0
      let rise = f0 / $f0_last
      echo "f0_step = $&rise"
    end
    set f0_last = $&f0
    destroy all
  end
end
.endc
.end
