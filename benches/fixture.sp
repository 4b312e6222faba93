* supplies, pins and the ADC around the channel

.param code=8 range_h=0 supply_start=1

* the supply ramps up only where a testbench sets supply_start to 0
vdd vdd 0 pwl(0 {vdd*supply_start} 10u {vdd})
bref iref_sink 0 i={50n*(temper+273.15)/300.15}
viref iref iref_sink 0

vcode0 code0_drive 0 {vdd*(code%2)}
vcode1 code1_drive 0 {vdd*(floor(code/2)%2)}
vcode2 code2_drive 0 {vdd*(floor(code/4)%2)}
vcode3 code3_drive 0 {vdd*(floor(code/8)%2)}
vrange range_drive 0 {vdd*range_h}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rrange range_drive range 1k

rin in_drive in 10k

* the ADC has its own supply, so its current is never counted
vdda vdda 0 {vdd}
racq acq_drive acq 1k
rpre pre_drive pre 1k
xadc out hold acq pre vpre vdda 0 adc_model
