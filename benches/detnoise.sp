khaki-band false detects in seeded input noise at twice the worst noise figure, range L code 8, lowest level
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* operating points with the integrator empty, the state that raising watch leaves
.nodeset v(xkhaki.xdetector.integ)=0 v(xkhaki.xdetector.idle)={vdd}

.options klu

* Gaussian steps every 50 us, whose one-sided density 2 sigma^2 ts is flat within 2% to 2 kHz.
* 2 x 29.54 uV in 500 Hz to 2 kHz (the worst noise figure of every corner's .noise run, all blocks
* extracted) needs sigma = 59.08 uV / sqrt(2 ts 1500 Hz) = 153 uV.
.param sigma=153u
vin in_base 0 dc {vdd/2}
vnoise in_drive in_base dc 0 trrandom(2 50u 0 {sigma} 0)
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam sample_idle = 0
alterparam sample_delay = 10
alterparam watch_h = 1
alterparam code = 8
alterparam detect_level = 0
reset
save v(detect)
tran 10u 200m 0 50u

* detect's rising edges, and a start already high counts as one
let high = v(detect) gt 0.9
let count = high[0]
let k = 1
while k < length(high)
  let count = count + (high[k] gt high[k - 1])
  let k = k + 1
end
echo "false_detects = $&count"
.endc
.end
