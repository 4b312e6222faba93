khaki-band detect threshold at range L codes 2 and 8 and range H code 15, lowest and highest level
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* a tone at f0 whose amplitude follows vamplitude, smoothed over a tenth of a period
* The amplitude is altered while the transient is stopped at a zero crossing of the tone.
.param tone=1k
vin in_base 0 dc {vdd/2} ac 1
vamplitude amplitude_drive 0 dc 0
ramplitude amplitude_drive amplitude 1k
camplitude amplitude 0 {0.1/tone/1k}
btone in_drive in_base v={v(amplitude) * sin(2 * pi * tone * time)}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.options klu

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_before = 0
alterparam watch_h = 1

* The threshold is the amplitude at which the integrator's mean current changes sign where the
* comparator trips. The integrator's own conductance lowers its net current as it charges, so a
* slope read far under the trip reads the threshold low. Each case lifts the integrator quickly,
* then climbs it with the upper tone of a pair to a margin under the trip, reads a tone under and
* a tone over the estimate for whole periods, each mean slope between the same phase at both ends,
* and holds the upper tone until detect rises. The figure is interpolated between the pair's
* slopes. The pair is a step of 16% of the estimate wide, or narrower where the integrator would
* move more than 0.1 V a period, around the figure of the case before. Reads that do not bracket
* after four moves, or a detect that rises during a lower read or a climb, fail the case.

* the comparator's trip on the integrator, once, under a tone at range L code 8 level 0
* The tone is only 1.3 times the nominal, so the integrator approaches the trip slowly.
alterparam code = 8
alterparam detect_level = 0
reset
op
let supply = v(vdd)
set supply = $&supply
destroy all
ac dec 100 100 4k
let slope = deriv(vdb(out))
meas ac f0_trip when slope=0 fall=1
meas ac peak_trip max vmag(out)
let drive = 1.3 * 25m / 2 / peak_trip
let period = 1 / f0_trip
let tmax = period / 40
let watch_rise = 4 * period
set f0 = $&f0_trip
set drive = $&drive
set tmax = $&tmax
set watch_rise = $&watch_rise
destroy all
alterparam tone = $f0
alterparam watch_change = $watch_rise
reset
alter vamplitude dc = $drive
save v(detect) v(xkhaki.xdetector.integ) v(xkhaki.xdetector.idle)
stop when v(detect) > 0.9
stop when time > 100m
tran $tmax 10 0 $tmax
let edge = $supply - 0.05
meas tran switch_trip when v(xkhaki.xdetector.idle)=$&edge fall=1
meas tran level_trip find v(xkhaki.xdetector.integ) at=switch_trip
set trip = $&level_trip
echo "comparator trip $trip V"
destroy all
delete all

* the first case brackets the nominal, each later one the figure before it
let estimate = 1
let width = 0.08
set estimate = $&estimate
set width = $&width
foreach band 0 1
  foreach code 2 8 15
    foreach level 0 1 2 3
      let wanted = (($band eq 0) * (($code eq 2) + ($code eq 8)) + ($band eq 1) * ($code eq 15)) * (($level eq 0) + ($level eq 3))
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
        let period = 1 / f0
        let nominal = 25m * ($level + 1)
        let unit = nominal / 2 / peak_$band$code$level

        * swing of the integrator in one period at the threshold legs' full current (about 0.63 nA a
        * level step, hysteresis included); the lift's last period and the ripple's crest must fit
        * under the trip
        let swing = 0.63n * ($level + 1) * period / 5.9p
        let lift = 1 + 0.2 / swing
        if lift > 2
          let lift = 2
        end
        let climb = (lift - 1) * swing
        if climb > 0.2
          let climb = 0.2
        end
        let margin = 0.08 + 0.15 * swing
        let near = $trip - margin
        let stop_level = near - 2 * climb - 0.05
        let drop = 0.1 * 5.9p / (0.63n * ($level + 1))
        let reads = ceil(1m / period)
        let settle = 1
        let tmax = period / 20
        if tmax > 50u
          let tmax = 50u
        end
        let watch_rise = 4 * period
        let lifted = $estimate * lift * unit
        let case_width = $width
        if case_width * swing > 0.05
          let case_width = 0.05 / swing
        end
        let step_size = 2 * case_width * $estimate
        set f0 = $&f0
        set period = $&period
        set unit = $&unit
        set reads = $&reads
        set settle = $&settle
        set tmax = $&tmax
        set nominal = $&nominal
        set lifted = $&lifted
        set near = $&near
        set margin = $&margin
        set stop_level = $&stop_level
        set watch_rise = $&watch_rise
        set step_size = $&step_size
        set drop = $&drop
        destroy all
        alterparam tone = $f0
        alterparam watch_change = $watch_rise
        reset
        save v(detect) v(xkhaki.xdetector.integ)

        * fast lift, stopped low enough that the lifting tone's last period stays under the climb
        alter vamplitude dc = $lifted
        let limit = $watch_rise + 150m
        delete all
        stop when v(xkhaki.xdetector.integ) > $stop_level
        stop when time > $&limit
        tran $tmax 10 0 $tmax
        let now = time[length(time) - 1]
        let failed = now ge limit
        if failed
          echo "  the lift did not reach $stop_level V"
        end
        let boundary = 0.5 * $period * ceil(2 * now / $period)
        let level_now = 0
        let rate_now = 0

        * One read: the tone at amplitude (of the nominal) from a zero crossing, settled for a
        * period, then the mean slope over whole periods between the same phase at both ends.
        * The upper tone climbs to just under the trip, and is raised by a step wherever it stalls.
        let upper = $estimate + 0.5 * $step_size
        let steps = 0
        let climbing = 1
        while (failed eq 0) * climbing
          let scale = upper
          let drive = scale * $unit
          delete all
          stop when time > $&boundary
          resume
          alter vamplitude dc = $&drive
          let start = boundary + $settle * $period
          let finish = start + $reads * $period
          let ceiling = $near - rate_now * $period * (rate_now gt 0)
          delete all
          stop when time > $&finish
          stop when v(detect) > 0.9
          stop when v(xkhaki.xdetector.integ) > $&ceiling
          resume
          let now = time[length(time) - 1]
          if v(detect)[length(time) - 1] gt 0.9
            echo "  detect rose during the climb at $&scale of the nominal"
            let failed = 1
          end
          if (failed eq 0) * (now lt finish)
            let climbing = 0
            let finish = 0.5 * $period * ceil(2 * now / $period)
          end
          if (failed eq 0) * climbing
            meas tran from_$band$code$level$&steps find v(xkhaki.xdetector.integ) at=$&start
            meas tran to_$band$code$level$&steps find v(xkhaki.xdetector.integ) at=$&finish
            let level_now = to_$band$code$level$&steps
            let rate_now = (level_now - from_$band$code$level$&steps) / (finish - start)
            if rate_now le 0
              let upper = upper + $step_size
            else
              if ($near - level_now) / rate_now gt 30m
                let upper = upper + $step_size
              end
            end
          end
          let boundary = finish
          let steps = steps + 1
          if steps ge 40
            echo "  the upper tone did not reach the trip"
            let failed = 1
          end
        end
        if failed eq 0
          echo "  climbed to within $&ceiling V at $&upper of the nominal"
        end

        * The pair is read under the trip, then its upper tone is held until detect rises. Where
        * the reads do not bracket, the pair moves a step. Where the held tone stalls under the trip,
        * it becomes the lower tone, with its slope at the trip taken as zero where it reads rising,
        * under a tone half a step higher, or a step where the step is already under 6%. At most
        * four moves.
        let lower = upper - $step_size
        let pair_step = $step_size
        let stalled_lower = 0
        let shifts = 0
        let done = 0
        while (failed eq 0) * (done eq 0)
          let rates = vector(2)
          let early = 0
          let index = 0
          while (index < 2) * (failed eq 0)
            let scale = lower + index * pair_step
            let drive = scale * $unit
            delete all
            stop when time > $&boundary
            resume
            alter vamplitude dc = $&drive
            let start = boundary + $settle * $period
            let finish = start + $reads * $period
            delete all
            stop when time > $&finish
            stop when v(detect) > 0.9
            resume
            let now = time[length(time) - 1]
            let whole = floor((now - start) / $period)
            let early = (now lt finish) * (index eq 1) * (whole ge 1)
            if early
              let finish = start + whole * $period
              echo "  detect rose during the read at $&scale of the nominal, read over the periods before"
            end
            if (now lt finish) * (early eq 0)
              echo "  detect rose during the read at $&scale of the nominal"
              let failed = 1
            else
              let name = 10 * shifts + index
              meas tran begin_$band$code$level$&name find v(xkhaki.xdetector.integ) at=$&start
              meas tran end_$band$code$level$&name find v(xkhaki.xdetector.integ) at=$&finish
              let first = begin_$band$code$level$&name
              let last = end_$band$code$level$&name
              let rates[index] = (last - first) / (finish - start)
              let shown = rates[index] * 1e-3
              echo "  read at $&scale of the nominal: $&shown V/ms from $&first V"
            end
            let boundary = finish
            let index = index + 1
          end
          let bracketed = 0
          if failed eq 0
            let bracketed = ((rates[0] lt 0) + stalled_lower) * (rates[1] gt 0)
          end

          * the upper tone held, allowed twice the time its slope needs to pass the trip by the margin
          * and at least 20 ms, because without the ripple of range L the comparator trips higher
          * At most 100 ms: an upper tone that barely rises would otherwise be held for seconds of
          * range H tone, and is taken as stalled instead.
          if bracketed * early
            let below = lower
            let above = lower + pair_step
            let below_rate = rates[0] * (rates[0] lt 0)
            let ratio = below - below_rate * (above - below) / (rates[1] - below_rate)
            let done = 1
          end
          if bracketed * (early eq 0)
            let below = lower
            let above = lower + pair_step
            let below_rate = rates[0] * (rates[0] lt 0)
            let ratio = below - below_rate * (above - below) / (rates[1] - below_rate)
            let drive = above * $unit
            delete all
            stop when time > $&boundary
            resume
            alter vamplitude dc = $&drive
            let level_now = v(xkhaki.xdetector.integ)[length(time) - 1]
            let rise_limit = boundary + 2 * ($trip + $margin - level_now) / rates[1] + 4 * $period
            if rise_limit lt boundary + 20m
              let rise_limit = boundary + 20m
            end
            if rise_limit gt boundary + 100m
              let rise_limit = boundary + 100m
            end
            delete all
            stop when v(detect) > 0.9
            stop when time > $&rise_limit
            resume
            let n = length(time)
            if v(detect)[n - 1] gt 0.9
              let rise_ms = (time[n - 1] - boundary) * 1e3
              echo "  detect rose $&rise_ms ms after the tone at $&above of the nominal"
              let done = 1
            else
              echo "  the tone at $&above of the nominal stalled under the trip"
              let back = time[n - 1]
              let back = $period * ceil(back / $period)
              delete all
              stop when time > $&back
              resume
              alter vamplitude dc = 0
              let back = back + $drop
              let boundary = 0.5 * $period * ceil(2 * back / $period)
              delete all
              stop when time > $&back
              resume
            end
          end
          if (failed eq 0) * (done eq 0)
            let shifts = shifts + 1
            if shifts gt 4
              echo "  the reads under the trip do not bracket the threshold"
              let failed = 1
            end
            if bracketed
              let lower = lower + pair_step
              if pair_step gt 0.06 * $estimate
                let pair_step = 0.5 * pair_step
              end
              let stalled_lower = 1
            else
              if rates[1] le 0
                let lower = lower + pair_step
              else
                if stalled_lower
                  echo "  the tone over a stalled one reads falling"
                  let failed = 1
                end
                let lower = lower - pair_step
              end
            end
          end
        end
        if failed eq 0
          echo "range $band code $code level $level: between $&below and $&above of the nominal"
        else
          echo "range $band code $code level $level: no figure"
        end
        if failed eq 0
          let threshold_mvpp = ratio * $nominal * 1e3
          echo "threshold_mvpp = $&threshold_mvpp"
          echo "ratio = $&ratio"
          set estimate = $&ratio
        else
          echo "threshold_mvpp = failed"
          echo "ratio = failed"
        end
        destroy all
        delete all
      end
    end
  end
end
.endc
.end
