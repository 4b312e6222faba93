* supplies, pins and the ADC around the channel

.param code=8 range_h=0 quiet_h=0 supply_start=1

* the supply ramps up only where a testbench sets supply_start to 0
vdd vdd 0 pwl(0 {vdd*supply_start} 10u {vdd})
bref iref_sink 0 i={50n*(temper+273.15)/300.15}
viref iref iref_sink 0

* the code pins hold code, or code_before until code_change where a testbench sets it
.param code_before=-1 code_change=1
.func level(value, weight) {vdd*(floor(value/weight)%2)}
.func first(value) {code_before < 0 ? value : code_before}
vcode0 code0_drive 0 pwl(0 {level(first(code), 1)} {code_change} {level(first(code), 1)} {code_change+10n} {level(code, 1)})
vcode1 code1_drive 0 pwl(0 {level(first(code), 2)} {code_change} {level(first(code), 2)} {code_change+10n} {level(code, 2)})
vcode2 code2_drive 0 pwl(0 {level(first(code), 4)} {code_change} {level(first(code), 4)} {code_change+10n} {level(code, 4)})
vcode3 code3_drive 0 pwl(0 {level(first(code), 8)} {code_change} {level(first(code), 8)} {code_change+10n} {level(code, 8)})
vrange range_drive 0 {vdd*range_h}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rrange range_drive range 1k

* quiet is tied low unless a testbench sets quiet_h
vquiet quiet_drive 0 {vdd*quiet_h}
rquiet quiet_drive quiet 1k

* sample is tied high unless a testbench pulses it through sample_idle = 0
.param sample_idle=1 sample_delay=0 sample_width=1 sample_period=2
vsample sample_drive 0 pulse({vdd*sample_idle} {vdd} {sample_delay} 5n 5n {sample_width} {sample_period})
rsample sample_drive sample 1k

* watch is tied low unless a testbench sets watch_h, or holds watch_before until watch_change,
* then watch_h for watch_width in each watch_period; the level pins hold detect_level
.param watch_h=0 watch_before=-1 watch_change=1 watch_width=1e3 watch_period=2e3 detect_level=0
.func watch_first(value) {watch_before < 0 ? value : watch_before}
vwatch watch_drive 0 pulse({vdd*watch_first(watch_h)} {vdd*watch_h} {watch_change} 10n 10n {watch_width} {watch_period})
rwatch watch_drive watch 1k
vlevel0 level0_drive 0 {level(detect_level, 1)}
vlevel1 level1_drive 0 {level(detect_level, 2)}
rlevel0 level0_drive level0 1k
rlevel1 level1_drive level1 1k

rin in_drive in 10k

* the ADC has its own supply, so its current is never counted
vdda vdda 0 {vdd}
racq acq_drive acq 1k
rpre pre_drive pre 1k
xadc out hold acq pre vpre vdda 0 adc_model
