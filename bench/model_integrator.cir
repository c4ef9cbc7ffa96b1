model_integrator: opamp gain and summing-node admittance in both integrators, output swing
* ==============================================================================
* model_integrator.cir  Opamps in their integrators, for the resonator model
* ==============================================================================

.include @HEADER@
.include @PROBED@

* @PROBED@ is the netlist under test with a 0 V probe, written in by
* bench/model_params.tcl, between each summing node and every resistor and
* array that meets it, so the currents into the node can be read inside the
* resonator as drawn.

.param code = @CODE@
.param bit6 = {floor(code/64)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}

ires   0     ibres 10u
rres   ibres 0     5meg
icmp   0     ibcmp 10u
rcmp   ibcmp 0     5meg
idac   0     ibdac 10u
rdac   ibdac 0     5meg

vcm    cm    0     {vdd/2}
vsrcp  srcp  cm    dc 0 ac 0.5
vsrcn  srcn  cm    dc 0 ac 0.5 180
rsrcp  srcp  inp   200
rsrcn  srcn  inn   200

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
* Resonator and its loads, as in trim
* ------------------------------------------------------------------------------

xres   inp inn i1p i1n v1p v1n v2p v2n
+      code6 code5 code4 code3 code2 code1 code0 ibres vdd 0 resonator

* clock held low, so the comparator sits in reset with its input sinks on
vclk   clks  0     0
rclk   clks  clk   1k
vdith  diths 0     0
rdith  diths dith  1k
vdien  diens 0     0
rdien  diens dien  1k
xcmp   v1p v1n clk dith dien cmpp cmpn ibcmp vdd 0 comparator

* both DAC sources steered to their dumps
vdrz   drzs  0     {vdd}
vdrzb  drzbs 0     0
vdhz   dhzs  0     {vdd}
vdhzb  dhzbs 0     0
venrz  enrzs 0     0
venhz  enhzs 0     0
rdrz   drzs  drz   1k
rdrzb  drzbs drzb  1k
rdhz   dhzs  dhz   1k
rdhzb  dhzbs dhzb  1k
renrz  enrzs enrz  1k
renhz  enhzs enhz  1k
xdac   drz drzb dhz dhzb enrz enhz i1p i1n ibdac vdd 0 dac

* ------------------------------------------------------------------------------
* Overdrive for the swing sweep
* ------------------------------------------------------------------------------

* A current from i1n into i1p, behind 1 GOhm, swept to 150 uA either way,
* drives both integrators to either rail. It is 0 in the AC run.
iod    i1n    i1p    dc 0
rod    i1n    i1p    1G

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* A = (vp - vn)/(xp - xn) for each opamp, differential. The probe currents
* and x at 4 MHz give the summing-node admittance, which
* bench/model_params.tcl sums from the probes as it classed them. Every
* analysis solves the operating point again, so the AC points share one run:
* 1 kHz and about 3, 4 and 5 MHz. KLU halves the run.

.option klu

.control
set num_threads=1
set noaskquit

ac lin 6 1e3 5e6
let xd1 = v(i1p) - v(i1n)
let xd2 = v(xres.i2p) - v(xres.i2n)
let gain1 = (v(v1p) - v(v1n))/xd1
let gain2 = (v(v2p) - v(v2n))/xd2
let inverse1 = 1/gain1
let inverse2 = 1/gain2
let opamp1_gain_dc = abs(gain1[0])
let opamp2_gain_dc = abs(gain2[0])
let frequency_3 = real(frequency[3])
let frequency_4 = real(frequency[4])
let frequency_5 = real(frequency[5])
let opamp1_inverse_re_3 = real(inverse1[3])
let opamp1_inverse_im_3 = imag(inverse1[3])
let opamp1_inverse_re_4 = real(inverse1[4])
let opamp1_inverse_im_4 = imag(inverse1[4])
let opamp1_inverse_re_5 = real(inverse1[5])
let opamp1_inverse_im_5 = imag(inverse1[5])
let opamp2_inverse_re_3 = real(inverse2[3])
let opamp2_inverse_im_3 = imag(inverse2[3])
let opamp2_inverse_re_4 = real(inverse2[4])
let opamp2_inverse_im_4 = imag(inverse2[4])
let opamp2_inverse_re_5 = real(inverse2[5])
let opamp2_inverse_im_5 = imag(inverse2[5])
print opamp1_gain_dc opamp2_gain_dc frequency_3 frequency_4 frequency_5
print opamp1_inverse_re_3 opamp1_inverse_im_3 opamp1_inverse_re_4 opamp1_inverse_im_4
print opamp1_inverse_re_5 opamp1_inverse_im_5
print opamp2_inverse_re_3 opamp2_inverse_im_3 opamp2_inverse_re_4 opamp2_inverse_im_4
print opamp2_inverse_re_5 opamp2_inverse_im_5
let r1 = real(xd1[4])
let i1 = imag(xd1[4])
let r2 = real(xd2[4])
let i2 = imag(xd2[4])
echo "summing: $&r1 $&i1 $&r2 $&i2"
@PROBES@
destroy all

* swing: both integrators driven to either rail; the middle point is the
* operating point
dc iod -150u 150u 150u
let middle = 1
let x1 = (v(i1p)[middle] + v(i1n)[middle])/2
let x2 = (v(xres.i2p)[middle] + v(xres.i2n)[middle])/2
let output_common_v = (v(v1p)[middle] + v(v1n)[middle] + v(v2p)[middle] + v(v2n)[middle])/4
echo "info: summing nodes $&x1 V and $&x2 V at the operating point"
let highs = vector(4)
let highs[0] = vecmax(v(v1p))
let highs[1] = vecmax(v(v1n))
let highs[2] = vecmax(v(v2p))
let highs[3] = vecmax(v(v2n))
let lows = vector(4)
let lows[0] = vecmin(v(v1p))
let lows[1] = vecmin(v(v1n))
let lows[2] = vecmin(v(v2p))
let lows[3] = vecmin(v(v2n))
let output_high_v = vecmin(highs)
let output_low_v = vecmax(lows)
echo "info: highest output of each side $&highs V, lowest $&lows V"
print output_common_v output_high_v output_low_v
.endc

.end
