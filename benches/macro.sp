khaki_band macro input-referred noise at range L code 8
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2} ac 1
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.control
set num_threads=1
alterparam code = 8
alterparam range_h = 0
reset

* the 10 kOhm source resistance is left noisy, so the figure includes its 0.5 uV
noise v(out) vin dec 100 500 2000
setplot noise2
let vn_in_uv = inoise_total * 1e6
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
