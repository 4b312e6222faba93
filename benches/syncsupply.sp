khaki-band supply current at range L code 8 with sample pulsed at 4 kS/s, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

* the acquisitions and sample timing of the sync testbench
.param period=250u first=200u
vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 pulse(0 {vdd} {first} 20n 20n 2u {period})
vpre pre_drive 0 pulse({vdd} 0 {first-0.5u} 20n 20n 3.5u {period})
vprecharge vpre 0 {vdd}

.options klu
.save i(vdd) i(viref)

.control
set num_threads=1
let lead = 20u
let delay = 200u - lead
let width = lead + 2u
alterparam sample_idle = 0
alterparam sample_delay = $&delay
alterparam sample_width = $&width
alterparam sample_period = 250u
alterparam code = 8
alterparam range_h = 0
reset

* two periods to settle, then four averaged
tran 200n 1.7m
meas tran supply avg i(vdd) from=0.7m to=1.7m
meas tran reference avg i(viref) from=0.7m to=1.7m
let idd_ua = (-supply - reference) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
