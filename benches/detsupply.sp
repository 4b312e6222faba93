khaki-band supply added by the detector and the watching current, range L code 8, sample low, lowest level
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* operating points with the integrator empty, the state that raising watch leaves
.nodeset v(xkhaki.xdetector.integ)=0 v(xkhaki.xdetector.idle)={vdd}

.options klu

.param tone=1k amplitude=0
vin in_base 0 dc {vdd/2} ac 1
btone in_drive in_base v={amplitude * sin(2 * pi * tone * time)}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam code = 8
alterparam detect_level = 0
reset

ac dec 200 300 3000
let slope = deriv(vdb(out))
meas ac f0 when slope=0 fall=1
meas ac peak max vmag(out)
let held = 25m / 2 / peak
set tone = $&f0
set held = $&held

* each case with watch low and high, from the operating point, averaged once the servo has
* followed the tone
foreach amplitude 0 $held
  foreach watching 0 1
    alterparam tone = $tone
    alterparam amplitude = $amplitude
    alterparam watch_h = $watching
    reset
    save i(vdd) i(viref) v(detect)
    tran 20u 30m 0 20u
    meas tran supply_$watching avg i(vdd) from=10m to=30m
    meas tran reference_$watching avg i(viref) from=10m to=30m
    meas tran detect_$watching avg v(detect) from=10m to=30m
    let idd = -supply_$watching - reference_$watching
    let average = detect_$watching
    set idd_$watching = "$&idd"
    set detect_$watching = "$&average"
  end
  let added_na = ($idd_1 - $idd_0) * 1e9
  let watching_ua = $idd_1 * 1e6
  echo "tone $amplitude V at the input, detect $detect_1 V on average"
  echo "idd_na = $&added_na"
  echo "watching_ua = $&watching_ua"
end
.endc
.end
