khaki-band channel gain at f0 from the ADC's own samples, range L code 8
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* 16 kS/s with 2 us acquisitions; the capacitor is precharged to vdd between them
* The ADC idles with its switch open until 2 ms ahead of the first read sample, on the grid
* of a converter started at 10 us, so no acquisition is simulated through the settling.
.param tone=1k amplitude=1m adc_start={10u + 96 * 62.5u}
vin in_drive 0 dc {vdd/2} ac 1 sin({vdd/2} {amplitude} {tone})
vacq acq_drive 0 pulse(0 {vdd} {adc_start} 5n 5n 2u 62.5u)
vpre pre_drive 0 pulse({vdd} 0 {adc_start - 0.5u} 5n 5n 3.5u 62.5u)
vprecharge vpre 0 {vdd}

.options klu
.save v(out) v(hold)

.control
set num_threads=1
set amplitude = 1m
alterparam amplitude = $amplitude
alterparam code = 8
alterparam range_h = 0
reset

ac dec 500 300 3000
let slope = deriv(vdb(out))
meas ac f0 when slope=0 fall=1
set tone = $&f0

* twenty periods of the tone after 8 ms of settling
alterparam tone = $tone
reset
let samples = floor(20 / f0 / 62.5e-6)
let stop = 8m + samples * 62.5u + 20u
set samples = $&samples
tran 0.5u $&stop 0 10u
linearize v(hold)

* each sample is read 0.5 us after its switch opens, on a 0.5 us grid
let first = 8m / 0.5u + 25
let held = vector($samples)
let driven = vector($samples)
let k = 0
while k < $samples
  let index = first + 125 * k
  let held[k] = v(hold)[index]
  let driven[k] = $amplitude * sin(2 * pi * $tone * time[index])
  let k = k + 1
end

* rms about the mean of each sampled record, as a converter's firmware would take it
let held_rms = sqrt(mean(held * held) - mean(held) ^ 2)
let driven_rms = sqrt(mean(driven * driven) - mean(driven) ^ 2)
let gain_db = 20 * log10(held_rms / driven_rms)
echo "$samples samples at f0 $tone Hz"
echo "gain_db = $&gain_db"
.endc
.end
