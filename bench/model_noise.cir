model_noise: input-referred noise density of the resonator near 4 MHz
* ==============================================================================
* model_noise.cir  Resonator noise, for the resonator model
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ngspice runs no noise analysis with KLU
.option sparse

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
vsrcp  srcp  cm    dc 0 ac 1
vsrcn  srcn  cm    dc 0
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
* Noise
* ------------------------------------------------------------------------------

* With the input in vsrcp alone, a volt of it is a volt of differential
* input, so the input-referred density is that of the differential input.
* It is averaged over the channel. KLU is left off, because it breaks .noise.

.control
set num_threads=1
set noaskquit

noise v(v1p, v1n) vsrcp lin 5 3.95e6 4.05e6
setplot noise1
let input_noise_v_rthz = mean(inoise_spectrum)
let output_noise_v_rthz = mean(onoise_spectrum)
print input_noise_v_rthz output_noise_v_rthz
.endc

.end
