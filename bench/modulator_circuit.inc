* ==============================================================================
* modulator_circuit.inc  Sources and loads around ctbpsd for the modulator decks
* ==============================================================================

* 0 dBFS is a tone of amplitude 1 in the +-1 bitstream. In the channel the loop
* forces the DAC's fundamental to cancel the input current, and the RZ plus HRZ
* pulse of one decision carries (2/pi) I_u at fs/4, so 0 dBFS is an input of
* (2/pi) Rin I_u peak differential (0.50 V with Rin = 39.3 kOhm, I_u = 20 uA).

.param rin       = 39.3k
.param unit      = 20u
.param full      = {2 / 3.14159265 * rin * unit}
.param amplitude = {0.5 * full}
.param fin       = 4.03125meg
.param fclk      = 16meg
.param period    = {1 / fclk}
.param warmup    = 8
.param clocks    = 128

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply supply 0     {vdd}
rsupply supply vdd   0.5                             $ bond wire and grid
xcdec   vdd    0     cap_cmim w=100u l=100u          $ 15 pF on-chip decoupling
ibias   vdd    ibias 10u
rbias   vdd    ibias 5meg                            $ output resistance of the bias generator

* ------------------------------------------------------------------------------
* Input, clock, code and dither
* ------------------------------------------------------------------------------

* The AC terms serve the code search only, which runs with the clock held low.
vinp    srcp   0     dc {vdd/2} ac 0.5     sin({vdd/2} {amplitude/2}  {fin})
vinn    srcn   0     dc {vdd/2} ac 0.5 180 sin({vdd/2} {-amplitude/2} {fin})
rsrcp   srcp   inp   200                             $ mixer output impedance
rsrcn   srcn   inn   200

vclock  clksrc 0     pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
rclock  clksrc clk   50

.param bit6 = {floor(code / 64)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
vcode6  c6     0     {bit6 * vdd}
vcode5  c5     0     {bit5 * vdd}
vcode4  c4     0     {bit4 * vdd}
vcode3  c3     0     {bit3 * vdd}
vcode2  c2     0     {bit2 * vdd}
vcode1  c1     0     {bit1 * vdd}
vcode0  c0     0     {bit0 * vdd}
rcode6  c6     code6 1k                              $ tuner register output
rcode5  c5     code5 1k
rcode4  c4     code4 1k
rcode3  c3     code3 1k
rcode2  c2     code2 1k
rcode1  c1     code1 1k
rcode0  c0     code0 1k

* The code is held at a pin, so the tuner's dither stays off.
vdither dsrc   0     0
rdither dsrc   dither    1k                          $ tuner register output
rdithen dsrc   dither_en 1k

* ------------------------------------------------------------------------------
* Modulator and its load
* ------------------------------------------------------------------------------

xdut    inp inn clk code6 code5 code4 code3 code2 code1 code0 dither dither_en
+       ibias dout vdd 0 ctbpsd
xtuner  tunerq clk dout rstn vdd 0 sg13g2_dfrbpq_1    $ the tuner's input register
rrstn   vdd    rstn  10k

* A relative tolerance of 1e-3 halves the run. At tt it moved the tone by
* 0.16 dB and the headroom by 26 mV against 1e-4 (runs of this bench on the
* schematics). KLU solves the extracted modulator about twice as fast as the
* default solver (a 15-clock run at tt: 242 s against more than 450 s).
.option reltol=1e-3 klu

.csparam fin    = {fin}
.csparam fclk   = {fclk}
.csparam clocks = {clocks}
.csparam supply = {vdd}
.csparam tstop  = {(warmup + clocks + 1.25) * period}
