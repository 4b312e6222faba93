detector alone, vo2 amplitude above which detect rises at levels 0 and 3, range L code 8
.include ../ip/detector.sp

xdetector vo2 vraw vdet watch level0 level1 code0 code1 code2 code3 detect vdd 0 detector

.param tone=1k watch_change=4m detect_level=0
.func level(value, weight) {vdd*(floor(value/weight)%2)}

vdd vdd 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vwatch watch 0 pwl(0 0 {watch_change} 0 {watch_change+10n} {vdd})
vlevel0 level0 0 {level(detect_level, 1)}
vlevel1 level1 0 {level(detect_level, 2)}

* bias_dac's detector tap, a thirtieth of the 50 nA PTAT reference, on only while watch is high
bdet vdd vdet i={50n/30*(temper+273.15)/300.15} * v(watch) / {vdd}

* vraw from a diode as in bias_dac, at its two taps' current
xraw vraw vraw 0 0 sky130_fd_pr__nfet_01v8 w=13 l=17 ad=3.77 as=3.77 pd=26.58 ps=26.58
braw vdd vraw i={50n/15*(temper+273.15)/300.15}

* vo2 about vraw, where stage 2's feedback OTA holds it, with a tone whose amplitude follows
* vamplitude, smoothed over a tenth of a period
* The amplitude is altered while the transient is stopped at a zero crossing of the tone.
vamplitude amplitude_drive 0 dc 0
ramplitude amplitude_drive amplitude 1k
camplitude amplitude 0 {0.1/tone/1k}
btone vo2 0 v={v(vraw) + v(amplitude) * sin(2 * pi * tone * time)}

* operating points with the integrator empty, the state that raising watch leaves
.nodeset v(xdetector.integ)=0 v(xdetector.idle)={vdd}

.options klu

.control
set num_threads=1

* The threshold is the amplitude at which the integrator's mean current changes sign where the
* comparator trips. Each level lifts the integrator quickly, then climbs it with the upper tone of
* a pair to a margin under the trip, reads a tone under and a tone over the estimate for whole
* periods, and holds the upper tone until detect rises. The figure is interpolated between the
* pair's slopes, never extrapolated. Reads that do not bracket after four moves, or a detect that
* rises during a lower read or a climb, fail the level.

* the comparator's trip on the integrator, from a slow lift at 1.3 times level 0's nominal
let period = 1m
let drive = 1.3 * 25m / 2
let tmax = period / 40
set drive = $&drive
set tmax = $&tmax
destroy all
alterparam detect_level = 0
reset
op
let supply = v(vdd)
set supply = $&supply
destroy all
alter vamplitude dc = $drive
save v(detect) v(xdetector.integ) v(xdetector.idle)
stop when v(detect) > 0.9
stop when time > 100m
tran $tmax 10 0 $tmax
let edge = $supply - 0.05
meas tran switch_trip when v(xdetector.idle)=$&edge fall=1
meas tran level_trip find v(xdetector.integ) at=switch_trip
set trip = $&level_trip
echo "comparator trip $trip V"
destroy all
delete all

* level 0 brackets the nominal, level 3 the figure of level 0
let estimate = 1
let width = 0.08
set estimate = $&estimate
set width = $&width
foreach level 0 3
    alterparam detect_level = $level
    reset
    let f0 = 1k
    let period = 1 / f0
    let nominal = 25m * ($level + 1)
    let unit = nominal / 2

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
    * The margin is wider than the channel's testbench uses, because an integrator held 0.1 V
    * under the slow lift's trip for a few periods has raised detect here.
    let margin = 0.15 + 0.15 * swing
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
    save v(detect) v(xdetector.integ)

    * fast lift, stopped low enough that the lifting tone's last period stays under the climb
    alter vamplitude dc = $lifted
    let limit = $watch_rise + 150m
    delete all
    stop when v(xdetector.integ) > $stop_level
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
      stop when v(xdetector.integ) > $&ceiling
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
        meas tran from_$level$&steps find v(xdetector.integ) at=$&start
        meas tran to_$level$&steps find v(xdetector.integ) at=$&finish
        let level_now = to_$level$&steps
        let rate_now = (level_now - from_$level$&steps) / (finish - start)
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
          meas tran begin_$level$&name find v(xdetector.integ) at=$&start
          meas tran end_$level$&name find v(xdetector.integ) at=$&finish
          let first = begin_$level$&name
          let last = end_$level$&name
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
        let level_now = v(xdetector.integ)[length(time) - 1]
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
      echo "level $level: between $&below and $&above of the nominal"
    else
      echo "level $level: no figure"
    end
    if failed eq 0
      let threshold_mvpp = ratio * $nominal * 1e3
      echo "threshold_mvpp = $&threshold_mvpp"
      echo "threshold_ratio = $&ratio"
      set estimate = $&ratio
    else
      echo "threshold_mvpp = failed"
      echo "threshold_ratio = failed"
    end
    destroy all
    delete all
end
.endc
.end
