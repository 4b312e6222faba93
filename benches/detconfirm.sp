khaki-band detect threshold confirmed at range L code 8, levels 0 and 3, tones 5% either side of the detthreshold figures at tt
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

.param tone=1k amplitude=1m
vin in_base 0 dc {vdd/2} ac 1
btone in_drive in_base v={amplitude * sin(2 * pi * tone * time)}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.options klu

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam code = 8
reset

ac dec 100 100 4k
let slope = deriv(vdb(out))
meas ac f0 when slope=0 fall=1
meas ac peak max vmag(out)
let period = 1 / f0
let start = 4 * period
let stop = start + 300m
let step = period / 20
set tone = $&f0
set peak = $&peak
set period = $&period
set start = $&start
set stop = $&stop
set step = $&step

* detthreshold figures at range L code 8 and tt, in mVpp at out, set inside the loop
* Each tone settles for four periods with watch low, then watch rises and detect is watched for
* 300 ms.
foreach level 0 3
  foreach side 0 1
    if $level eq 0
      let figure = 24.58
    else
      let figure = 96.62
    end
    let ratio = 0.95 + 0.1 * $side
    let amplitude = ratio * figure * 1m / 2 / $peak
    let settled = $start - $period
    set ratio = $&ratio
    set amplitude = $&amplitude
    set settled = $&settled
    alterparam tone = $tone
    alterparam amplitude = $amplitude
    alterparam detect_level = $level
    alterparam watch_before = 0
    alterparam watch_h = 1
    alterparam watch_change = $start
    reset
    save v(detect) v(out)
    tran $step $stop 0 $step

    * out's swing over the last period before watch rises, then every rise of detect
    meas tran top_$level$side max v(out) from=$settled to=$start
    meas tran bottom_$level$side min v(out) from=$settled to=$start
    let swing_mvpp = (top_$level$side - bottom_$level$side) * 1e3
    let detect = v(detect)
    let n = length(time)
    let index = 1
    let rises = 0
    let first_rise = 0
    while index < n
      if (detect[index] gt 0.9) * (detect[index-1] le 0.9)
        let rises = rises + 1
        if rises eq 1
          let first_rise = (time[index] - $start) * 1e3
        end
      end
      let index = index + 1
    end
    echo "level $level, $ratio of the figure: $&swing_mvpp mVpp at out"
    echo "rises = $&rises"
    if rises > 0
      echo "rise_ms = $&first_rise"
    end
    destroy all
  end
end
.endc
.end
