cap_array_range: capacitance of one array between out and vg at codes 0, 1 and 127
* ==============================================================================
* cap_array_range.sp  Tuning range and step of the capacitor array at 4 MHz
* ==============================================================================

.param code = 0
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply, summing-node bias and output drive
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}

* vg is held at the summing-node bias through 10 Ohm, across which the
* array current is read. out is driven from vdd/2 through 100 Ohm.
vbias  bias  0     0.2
rbias  bias  vg    10
vdrive drive 0     dc {vdd/2} ac 1
rdrive drive out   100

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------

vc6    c6s   0     {bit6*vdd}
vc5    c5s   0     {bit5*vdd}
vc4    c4s   0     {bit4*vdd}
vc3    c3s   0     {bit3*vdd}
vc2    c2s   0     {bit2*vdd}
vc1    c1s   0     {bit1*vdd}
vc0    c0s   0     {bit0*vdd}
rc6    c6s   code6 1k
rc5    c5s   code5 1k
rc4    c4s   code4 1k
rc3    c3s   code3 1k
rc2    c2s   code2 1k
rc1    c1s   code1 1k
rc0    c0s   code0 1k

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xdut   vg out code6 code5 code4 code3 code2 code1 code0 vdd 0 cap_array

.control

* series capacitance of the out-to-vg impedance at 4 MHz, codes 0, 1, 127
ac lin 1 4e6 4e6
alterparam code = 1
reset
ac lin 1 4e6 4e6
alterparam code = 127
reset
ac lin 1 4e6 4e6

let w = 2*pi*4e6
let z0   = (ac1.v(out) - ac1.v(vg))/((ac1.v(vg) - ac1.v(bias))/10)
let z1   = (ac2.v(out) - ac2.v(vg))/((ac2.v(vg) - ac2.v(bias))/10)
let z127 = (ac3.v(out) - ac3.v(vg))/((ac3.v(vg) - ac3.v(bias))/10)
let c0_pf   = -1e12/(w*imag(z0))
let c1_pf   = -1e12/(w*imag(z1))
let c127_pf = -1e12/(w*imag(z127))
let step_pct     = 100*(c1_pf - c0_pf)/c0_pf
let tuning_ratio = c127_pf/c0_pf
print c0_pf c127_pf step_pct tuning_ratio
.endc

.end
