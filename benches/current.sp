khaki-band supply current with the input idle, at range H code 15 and at range L code 8 in both modes
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 0
vpre pre_drive 0 {vdd}
vprecharge vpre 0 {vdd}

.options klu
.save i(vdd) i(viref)

.control
set num_threads=1
alterparam code = 15
alterparam range_h = 1
reset

* the host's reference current flows in through vdd too and is taken off
tran 1u 3m 0 2u
meas tran supply avg i(vdd) from=2m to=3m
meas tran reference avg i(viref) from=2m to=3m
let idd_ua = (-supply - reference) * 1e6
echo "idd_ua = $&idd_ua"

* range L code 8, quiet low and high, printed for the datasheet
foreach quiet 0 1
  alterparam code = 8
  alterparam range_h = 0
  alterparam quiet_h = $quiet
  reset
  tran 1u 3m 0 2u
  meas tran supply_l8 avg i(vdd) from=2m to=3m
  meas tran reference_l8 avg i(viref) from=2m to=3m
  let idd = (-supply_l8 - reference_l8) * 1e6
  if $quiet = 0
    echo "idd_l8_ua = $&idd"
  else
    echo "idd_quiet_ua = $&idd"
  end
  destroy all
end
.endc
.end
