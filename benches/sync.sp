khaki-band held samples with the buffer gated by sample, against a channel with sample tied high
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

* sample pulsed on the fixture's pins
xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* the same channel with sample tied high, its own supply, reference, source and ADC
xtied in_tied out_tied code0 code1 code2 code3 range sample_tied quiet watch level0 level1 detect_tied iref_tied vdd_tied 0 khaki_band
vdd_tied vdd_tied 0 {vdd}
rsample_tied vdd_tied sample_tied 1k
bref_tied iref_tied_sink 0 i={50n*(temper+273.15)/300.15}
viref_tied iref_tied iref_tied_sink 0
rin_tied in_drive in_tied 10k
xadc_tied out_tied hold_tied acq pre vpre vdda 0 adc_model

* 4 kS/s, each 2 us acquisition from a capacitor precharged to vdd
* sample rises lead ahead of each acquisition and falls at its end.
.param period=250u first=200u tone=1k amplitude=1.3m
vin in_drive 0 dc {vdd/2} sin({vdd/2} {amplitude} {tone})
vacq acq_drive 0 pulse(0 {vdd} {first} 20n 20n 2u {period})
vpre pre_drive 0 pulse({vdd} 0 {first-0.5u} 20n 20n 3.5u {period})
vprecharge vpre 0 {vdd}

.options reltol=1e-4 klu
.save v(hold) v(hold_tied) v(vdd)

.control
set num_threads=1

* two periods to settle the kicks on vo2, then four compared samples
let lead = 20u
let warm = 2
let count = 4
let delay = 200u - lead
let width = lead + 2u
alterparam sample_idle = 0
alterparam sample_delay = $&delay
alterparam sample_width = $&width
alterparam sample_period = 250u

* the tone at each target gives about 150 mVpp at out
foreach n 2 8 15
  set band = 0
  if $n = 15
    set band = 1
  end
  let target = $n * 125 * (1 + 7 * $band)
  alterparam code = $n
  alterparam range_h = $band
  alterparam tone = $&target
  reset

  * the run ends 0.5 us after the last read, and the step may grow to 400 ns away from the edges
  let stop = 200u + (warm + count - 1) * 250u + 2.5u
  tran 200n $&stop 0 400n
  let lsb = v(vdd)[0] / 4096
  set lsb = "$&lsb"

  * each sample is read at the end of its acquisition, as the switch starts to open
  linearize v(hold) v(hold_tied)
  let difference = vector(count)
  let k = 0
  while k < count
    let index = 1010 + (warm + k) * 1250
    let difference[k] = v(hold)[index] - v(hold_tied)[index]
    let k = k + 1
  end
  let offset_lsb = mean(difference) / $lsb
  echo "range $band code $n, lead $&lead s"
  echo "offset_lsb = $&offset_lsb"
  let k = 0
  while k < count
    let error_lsb = abs(difference[k] / $lsb - offset_lsb)
    echo "error_lsb = $&error_lsb"
    let k = k + 1
  end
  destroy all
end
.endc
.end
