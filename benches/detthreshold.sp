khaki-band detect threshold at range L code 8 for every level, and at L2 and H15 for the lowest and highest
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* a tone at f0 that steps from low to high at a zero crossing
.param tone=1k low=1m high=2m step=1
vin in_base 0 dc {vdd/2} ac 1
btone in_drive in_base v={(time < step ? low : high) * sin(2 * pi * tone * time)}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_before = 0
alterparam watch_h = 1

* The threshold is the amplitude at which the integrator's mean current changes sign, above
* which detect rises. Two tones, 1.05 and 1.15 times the level's nominal (1.1 and 1.25 in range H),
* are each watched from an empty integrator after four periods with watch low. The integrator
* is read once a period, at the same phase of its ripple, and a line is fitted to the readings
* above 0.02 V taken before detect rises. The zero of the slope against the amplitude is the
* threshold.
foreach band 0 1
  foreach code 2 8 15
    foreach level 0 1 2 3
      let wanted = ($band eq 0) * ($code eq 8) + ($band eq 0) * ($code eq 2) * (($level eq 0) + ($level eq 3)) + ($band eq 1) * ($code eq 15) * (($level eq 0) + ($level eq 3))
      if wanted > 0
        alterparam code = $code
        alterparam range_h = $band
        alterparam detect_level = $level
        reset
        let lowest = 100 * (1 + 9 * $band)
        let highest = 4k * (1 + 9 * $band)
        ac dec 100 $&lowest $&highest
        let slope = deriv(vdb(out))
        meas ac f0_$band$code$level when slope=0 fall=1
        meas ac peak_$band$code$level max vmag(out)
        let f0 = f0_$band$code$level
        let peak = peak_$band$code$level
        let period = 1 / f0
        let nominal = 25m * ($level + 1)
        let low = (1.05 + 0.05 * $band) * nominal / 2 / peak
        let high = (1.15 + 0.1 * $band) * nominal / 2 / peak
        let settle = 4 * period
        let window = period * ceil(((30m - 10m * $band) / ($level + 1) + 3m - 1m * $band) / period)
        if window < 4 * period
          let window = 4 * period
        end
        let first = settle
        let step = first + window
        let second = step + settle
        let stop = second + window
        let grid = period / 80
        let tmax = period / (40 - 20 * $band)
        if tmax > 25u
          let tmax = 25u
        end
        let from1 = first - 2 * period
        let from2 = second - 2 * period
        let cycle = second - first
        set nominal = $&nominal
        set first = $&first
        set second = $&second
        set step = $&step
        set stop = $&stop
        set from1 = $&from1
        set from2 = $&from2
        set tmax = $&tmax
        set grid = $&grid
        alterparam tone = $&f0
        alterparam low = $&low
        alterparam high = $&high
        alterparam step = $&step
        alterparam watch_change = $&first
        alterparam watch_width = $&window
        alterparam watch_period = $&cycle
        reset
        save v(detect) v(out) v(xkhaki.xdetector.integ)
        tran $grid $stop 0 $tmax

        * out's swing over the two periods before watch rises
        meas tran top1_$band$code$level max v(out) from=$from1 to=$first
        meas tran bottom1_$band$code$level min v(out) from=$from1 to=$first
        meas tran top2_$band$code$level max v(out) from=$from2 to=$second
        meas tran bottom2_$band$code$level min v(out) from=$from2 to=$second
        let swing1 = top1_$band$code$level - bottom1_$band$code$level
        let swing2 = top2_$band$code$level - bottom2_$band$code$level
        set swing1 = $&swing1
        set swing2 = $&swing2

        * a line through the integrator's readings at one phase of its ripple, detect low
        linearize v(xkhaki.xdetector.integ) v(detect)
        let integ = v(xkhaki.xdetector.integ)
        let detect = v(detect)
        let slope = vector(2)
        foreach pass 0 1
          let start = floor(($first + $pass * ($second - $first)) / $grid + 0.5)
          let finish = floor(($step + $pass * ($stop - $step)) / $grid + 0.5)
          let count = 0
          let sum_t = 0
          let sum_v = 0
          let sum_tt = 0
          let sum_tv = 0
          let index = start + 20
          while index < finish
            let value = integ[index]
            if (value gt 0.02) * (detect[index] lt 0.9)
              let offset = time[index] - time[start]
              let count = count + 1
              let sum_t = sum_t + offset
              let sum_v = sum_v + value
              let sum_tt = sum_tt + offset ^ 2
              let sum_tv = sum_tv + offset * value
            end
            let index = index + 80
          end
          let slope[$pass] = (count * sum_tv - sum_t * sum_v) / (count * sum_tt - sum_t ^ 2)
        end
        let slope1 = slope[0]
        let slope2 = slope[1]
        let threshold = $swing1 - slope1 * ($swing2 - $swing1) / (slope2 - slope1)
        let ratio = threshold / $nominal
        let threshold_mvpp = threshold * 1e3
        let rate1 = slope1 * 1e-3
        let rate2 = slope2 * 1e-3
        echo "range $band code $code level $level: $swing1 Vpp at $&rate1 V/ms, $swing2 Vpp at $&rate2 V/ms"
        echo "threshold_mvpp = $&threshold_mvpp"
        echo "ratio = $&ratio"
      end
    end
  end
end
.endc
.end
