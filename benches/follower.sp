buffer alone, ADC sample error after a 2 us acquisition with sample high
.include ../ip/buffer.sp
.include adc_model.sp

xbuffer vo2 out vbuf vgate sample vdd 0 buffer

vdd vdd 0 {vdd}
rsample vdd sample 1k

* vo2 sits at vref (0.352 V), where stage 2's feedback OTA holds its DC
vin vo2 0 0.352

* bias diode at the tap current, two units as in bias_dac
xdiode0 vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode1 vbuf vbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbuf vbuf 0 i={50n*(temper+273.15)/300.15}

* ADC, on its own supply as in the channel's fixture
vdda vdda 0 {vdd}
vacq acq_drive 0 pulse(0 {vdd} 10u 5n 5n 2u 62.5u)
vpre pre_drive 0 pulse({vdd} 0 9.5u 5n 5n 3.5u 62.5u)
vprecharge vpre 0 {vdd}
racq acq_drive acq 1k
rpre pre_drive pre 1k
xadc out hold acq pre vpre vdda 0 adc_model

.options reltol=1e-5

.control
set num_threads=1
save vdd out hold
foreach below 0 1
  op
  let lsb = v(vdd) / 4096
  let level = v(vdd)
  if $below
    let level = v(out) - 0.2
  end
  alter vprecharge dc = $&level
  set lsb = $&lsb
  set level = $&level
  destroy all

  * four acquisitions, each read as the ADC's switch starts to open, so the model's own charge
  * injection is not counted against the buffer
  tran 100n 205u
  meas tran idle find v(out) at=9.9u
  meas tran held1 find v(hold) at=12u
  meas tran held2 find v(hold) at=74.5u
  meas tran held3 find v(hold) at=137u
  meas tran held4 find v(hold) at=199.5u
  echo "precharge to $level V"
  foreach sample held1 held2 held3 held4
    let error_lsb = abs($sample - idle) / $lsb
    echo "error_lsb = $&error_lsb"
  end
  destroy all
end
.endc
.end
