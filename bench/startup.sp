startup: resonator start-up from the all-high state
* ==============================================================================
* startup.sp  Resonator start-up with every output at vdd
* ==============================================================================

.include spice/resonator.spice

.param code = 55
.param bit6 = {floor(code/64)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply ramp and late bias
* ------------------------------------------------------------------------------

vdd    vdd   0     pwl(0 0 1u {vdd})

* Every bias current ramps in after the supply is up.
ires   0     ibres pwl(0 0 1u 0 1.1u 10u)
rres   ibres 0     5meg
icmp   0     ibcmp pwl(0 0 1u 0 1.1u 10u)
rcmp   ibcmp 0     5meg
idac   0     ibdac pwl(0 0 1u 0 1.1u 10u)
rdac   ibdac 0     5meg

vcm    cm    0     pwl(0 0 1u {vdd/2})
rsrcp  cm    inp   200
rsrcn  cm    inn   200

* ------------------------------------------------------------------------------
* All-high precharge
* ------------------------------------------------------------------------------

* Wide PMOS switches hold every resonator output at vdd while the supply ramps
* and the bias comes in, and let go once the bias is complete. They must
* overpower the opamp output stages, which pull down before their bias is
* settled. The resonator is thus left in the all-high state with every
* block biased.
vpre   pres  0     pwl(0 0 1.1u 0 1.12u {vdd})
rpre   pres  pre   1k
xpre1p v1p   pre   vdd   vdd   sg13_lv_pmos w=100u l=0.13u ng=10
xpre1n v1n   pre   vdd   vdd   sg13_lv_pmos w=100u l=0.13u ng=10
xpre2p v2p   pre   vdd   vdd   sg13_lv_pmos w=100u l=0.13u ng=10
xpre2n v2n   pre   vdd   vdd   sg13_lv_pmos w=100u l=0.13u ng=10

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------

vc6    c6s   0     pwl(0 0 1u {bit6*vdd})
vc5    c5s   0     pwl(0 0 1u {bit5*vdd})
vc4    c4s   0     pwl(0 0 1u {bit4*vdd})
vc3    c3s   0     pwl(0 0 1u {bit3*vdd})
vc2    c2s   0     pwl(0 0 1u {bit2*vdd})
vc1    c1s   0     pwl(0 0 1u {bit1*vdd})
vc0    c0s   0     pwl(0 0 1u {bit0*vdd})
rc6    c6s   code6 1k
rc5    c5s   code5 1k
rc4    c4s   code4 1k
rc3    c3s   code3 1k
rc2    c2s   code2 1k
rc1    c1s   code1 1k
rc0    c0s   code0 1k

* ------------------------------------------------------------------------------
* Resonator and its loads
* ------------------------------------------------------------------------------

xres   inp inn i1p i1n v1p v1n v2p v2n
+      code6 code5 code4 code3 code2 code1 code0 ibres vdd 0 resonator

* Clock held low, so the comparator sits in reset with its input sinks on.
vclk   clks  0     0
rclk   clks  clk   1k
vdith  diths 0     0
rdith  diths dith  1k
vdien  diens 0     0
rdien  diens dien  1k
xcmp   v1p v1n clk dith dien cmpp cmpn ibcmp vdd 0 comparator

* Both DAC sources steered to their dumps.
vdrz   drzs  0     pwl(0 0 1u {vdd})
vdrzb  drzbs 0     0
vdhz   dhzs  0     pwl(0 0 1u {vdd})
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
* Transient
* ------------------------------------------------------------------------------

* Settling is the last time any output leaves vdd/2 +/- 50 mV, counted from
* the start of the supply ramp.

.control
set noaskquit
save v1p v1n v2p v2n i1p i1n vdd
tran 2n 5u 0 5n uic
let n = length(time)
let half = v(vdd)[n-1]/2
let dev = abs(v(v1p) - half)
let dev = (dev gt abs(v(v1n) - half))*dev + (dev le abs(v(v1n) - half))*abs(v(v1n) - half)
let dev = (dev gt abs(v(v2p) - half))*dev + (dev le abs(v(v2p) - half))*abs(v(v2p) - half)
let dev = (dev gt abs(v(v2n) - half))*dev + (dev le abs(v(v2n) - half))*abs(v(v2n) - half)
let last = dev[n-1]
let vx = 0.5*(v(i1p)[n-1] + v(i1n)[n-1])
echo "info: final V_x of integrator 1 $&vx V, worst output offset from vdd/2 $&last V"
if last < 0.05
  let i = n - 1
  let found = 0
  while i > 0
    if dev[i-1] >= 0.05
      let found = i
      let i = 0
    end
    let i = i - 1
  end
  let tcross = time[found-1] + (time[found] - time[found-1])*(dev[found-1] - 0.05)/(dev[found-1] - dev[found])
  let settle_us = tcross*1e6
  print settle_us
else
  echo "info: the outputs never settled within 50 mV of vdd/2 in 5 us"
end
.endc

.end
