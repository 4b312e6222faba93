khaki-band ADC sample error after a 2 us acquisition, input idle
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

xkhaki in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd 0 khaki_band

.options reltol=1e-5 klu
.save v(out) v(hold) v(vdd)

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 pulse(0 {vdd} 10u 5n 5n 2u 62.5u)
vpre pre_drive 0 pulse({vdd} 0 9.5u 5n 5n 3.5u 62.5u)
vprecharge vpre 0 {vdd}

.control
set num_threads=1
foreach n 2 8 15
  set band = 0
  if $n = 15
    set band = 1
  end
  foreach below 0 1
    alterparam code = $n
    alterparam range_h = $band
    reset

    * an operating point only for the precharge below out
    if $below
      op
      let level = v(out) - 0.2
      alter vprecharge dc = $&level
      set level = $&level
      destroy all
    end

    * four acquisitions, each read as its switch starts to open, so the model's own
    * charge injection is not counted against the channel
    tran 100n 200u
    let lsb = v(vdd)[0] / 4096
    set lsb = $&lsb
    if $below = 0
      let level = v(vdd)[0]
      set level = $&level
    end
    meas tran idle find v(out) at=9.9u
    meas tran held1 find v(hold) at=12u
    meas tran held2 find v(hold) at=74.5u
    meas tran held3 find v(hold) at=137u
    meas tran held4 find v(hold) at=199.5u
    echo "range $band code $n, precharge to $level V"
    foreach sample held1 held2 held3 held4
      let error_lsb = abs($sample - idle) / $lsb
      echo "error_lsb = $&error_lsb"
    end
    destroy all
  end
end
.endc
.end
