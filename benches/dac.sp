bias_dac alone, each step of idac from code 2 to 15 over the mean step
.include ../ip/bias_dac.sp

xdac iref code0 code1 code2 code3 0 idac vref vref1 vref2 vraw vbuf vgate 0 vdd 0 bias_dac

vdd vdd 0 {vdd}

* the host's reference, PTAT, 50 nA at 27 C
bref iref 0 i={50n*(temper+273.15)/300.15}

* idac held at bias_mirror's input diode (16 units of nfet 2/12 under 4/1.5) at code 8
* 0.354 V is that diode's voltage at 7.9 code units at tt; it runs from 0.28 V (ff, code 2)
* to 0.40 V (ss, code 15), and the legs' long pfet units hardly see it.
vidac idac 0 0.354

* sample high: the buffer's switch passes vbuf to vgate
rgate vgate vbuf 1meg

* the code pins follow the code swept on vcode, bit k of the nearest whole code
vcode code 0 2
bcode0 code0 0 v=v(vdd)*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bcode1 code1 0 v=v(vdd)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bcode2 code2 0 v=v(vdd)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bcode3 code3 0 v=v(vdd)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))

.control
set num_threads=1
dc vcode 2 15 1
let idac = i(vidac)
let mean = (idac[13] - idac[0]) / 13
let k = 0
while k < 13
    let ratio = (idac[k+1] - idac[k]) / mean
    echo "step_ratio = $&ratio"
    let k = k + 1
end
.endc
.end
