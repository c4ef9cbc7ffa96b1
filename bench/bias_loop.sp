bias_loop: loop gain of the summing-node servos
* ==============================================================================
* bias_loop.sp  Loop gain of both summing-node servos
* ==============================================================================

* The resonator is rebuilt here from its cells, because a probe cannot be put
* inside a subcircuit. Its wiring and element sizes follow spice/resonator.spice
* and must be kept in step with it. The opamp, cap_array and servo instances
* simulate their extracted layouts, while the rebuilt wiring, the resistors,
* sinks, reference and bias stay schematic, with estimated wire loads in place
* of the core's drawn routing.

.include spice/servo.spice

.param code = 55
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

ires   0     ibias 10u
rres   ibias 0     5meg
icmp   0     ibcmp 10u
rcmp   ibcmp 0     5meg
idac   0     ibdac 10u
rdac   ibdac 0     5meg

vcm    cm    0     {vdd/2}
rsrcp  cm    inp   200
rsrcn  cm    inn   200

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
* Resonator, rebuilt with probes
* ------------------------------------------------------------------------------

xrinp  inp  i1p  0  rppd w=1u l=152.7u b=0
xrinn  inn  i1n  0  rppd w=1u l=152.7u b=0
xamp1  i1p  i1n  v1p  v1n  ibamp1  vdd  0  opamp
xarr1p i1p  v1n  code6 code5 code4 code3 code2 code1 code0 vdd 0 cap_array
xarr1n i1n  v1p  code6 code5 code4 code3 code2 code1 code0 vdd 0 cap_array

xr12p  v1p  i2p  0  rppd w=1u l=46.45u b=0
xr12n  v1n  i2n  0  rppd w=1u l=46.45u b=0
xamp2  i2p  i2n  v2p  v2n  ibamp2  vdd  0  opamp
xarr2p i2p  v2n  code6 code5 code4 code3 code2 code1 code0 vdd 0 cap_array
xarr2n i2n  v2p  code6 code5 code4 code3 code2 code1 code0 vdd 0 cap_array

xr21p  v2p  i1n  0  rppd w=1u l=46.45u b=0
xr21n  v2n  i1p  0  rppd w=1u l=46.45u b=0

xsk1p  i1p  ctrl1  0  0  sg13_lv_nmos w=10u l=1u ng=4
xsk1n  i1n  ctrl1  0  0  sg13_lv_nmos w=10u l=1u ng=4
xsk2p  i2p  ctrl2  0  0  sg13_lv_nmos w=6u  l=1u ng=2
xsk2n  i2n  ctrl2  0  0  sg13_lv_nmos w=6u  l=1u ng=2

xsrv1  i1p  i1n  ref  srv1  pbias  vdd  0  servo
xsrv2  i2p  i2n  ref  srv2  pbias  vdd  0  servo
xref1  vdd    ref5   0  rppd w=0.5u l=39.1u b=0
xref2  ref5   ref4   0  rppd w=0.5u l=39.1u b=0
xref3  ref4   ref3   0  rppd w=0.5u l=39.1u b=0
xref4  ref3   ref2   0  rppd w=0.5u l=39.1u b=0
xref5  ref2   ref    0  rppd w=0.5u l=39.1u b=0
xref6  ref    0      0  rppd w=0.5u l=39.1u b=0
xcref  ref    0      cap_cmim w=25.8u l=25.8u

xbin   ibias  ibias  0    0    sg13_lv_nmos w=4u l=2u ng=2
xbmir  pbias  ibias  0    0    sg13_lv_nmos w=4u l=2u ng=2
xbdio  pbias  pbias  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=4
xbam1  ibamp1 pbias  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=4
xbam2  ibamp2 pbias  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=4

xw1p   i1p   0  cparasitic c=20f
xw1n   i1n   0  cparasitic c=20f
xw2p   i2p   0  cparasitic c=20f
xw2n   i2n   0  cparasitic c=20f
xwo1p  v1p   0  cparasitic c=30f
xwo1n  v1n   0  cparasitic c=30f
xwo2p  v2p   0  cparasitic c=30f
xwo2n  v2n   0  cparasitic c=30f
xwc1   ctrl1 0  cparasitic c=10f
xwc2   ctrl2 0  cparasitic c=10f

* Probes between each servo output and its sink gates. Voltage and current
* are injected in turn (Tian), and only one source carries AC in a run.
vprb1  ctrl1 srv1  dc 0 ac 0
iprb1  0     ctrl1 dc 0 ac 0
vprb2  ctrl2 srv2  dc 0 ac 0
iprb2  0     ctrl2 dc 0 ac 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Clock held low, so the comparator sits in reset with its input sinks on.
vclk   clks  0     0
rclk   clks  clk   1k
vdith  diths 0     0
rdith  diths dith  1k
vdien  diens 0     0
rdien  diens dien  1k
xcmp   v1p v1n clk dith dien cmpp cmpn ibcmp vdd 0 comparator

* Both DAC sources steered to their dumps.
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
* Loop gain
* ------------------------------------------------------------------------------

* The return ratio comes from Tian's two injections:
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(srv)/v(ctrl) under voltage
* injection and Ti = -i(through the probe)/i(into the sinks) under current
* injection. Each loop is measured at codes 0, 55 and 127, because the array
* sets the summing-node pole.

.control
set noaskquit
let worst = 180
let count = 0
foreach setting 55 0 127
  alterparam code=$setting
  reset
  op
  let vx1 = 0.5*(v(i1p) + v(i1n))
  let vx2 = 0.5*(v(i2p) + v(i2n))
  let vref = v(ref)
  echo "info: code $setting V_x integrator 1 $&vx1 V, integrator 2 $&vx2 V, reference $&vref V"
  destroy all
  alter @vprb1[acmag] = 1
  ac dec 40 1k 1g
  set vplot = $curplot
  alter @vprb1[acmag] = 0
  alter @iprb1[acmag] = 1
  ac dec 40 1k 1g
  set iplot = $curplot
  alter @iprb1[acmag] = 0
  let tv = -{$vplot}.v(srv1)/{$vplot}.v(ctrl1)
  let iy = -{$iplot}.i(vprb1)
  let ti = -iy/(iy + 1)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(tloop)
  let phase = cph(tloop)*180/pi
  let npts = length(gain)
  let crossing = -1
  let k = 0
  while k < npts - 1
    if gain[k] >= 0
      if gain[k+1] < 0
        let crossing = k
        let k = npts
      end
    end
    let k = k + 1
  end
  if crossing >= 0
    let frac = gain[crossing]/(gain[crossing] - gain[crossing+1])
    let fcross = real(frequency[crossing])*(real(frequency[crossing+1])/real(frequency[crossing]))^frac
    let margin = 180 + phase[crossing] + frac*(phase[crossing+1] - phase[crossing])
    let gdc = gain[0]
    echo "info: code $setting loop 1 gain at 1 kHz $&gdc dB, crossover $&fcross Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
    let count = count + 1
  end
  destroy all
  alter @vprb2[acmag] = 1
  ac dec 40 1k 1g
  set vplot = $curplot
  alter @vprb2[acmag] = 0
  alter @iprb2[acmag] = 1
  ac dec 40 1k 1g
  set iplot = $curplot
  alter @iprb2[acmag] = 0
  let tv = -{$vplot}.v(srv2)/{$vplot}.v(ctrl2)
  let iy = -{$iplot}.i(vprb2)
  let ti = -iy/(iy + 1)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(tloop)
  let phase = cph(tloop)*180/pi
  let npts = length(gain)
  let crossing = -1
  let k = 0
  while k < npts - 1
    if gain[k] >= 0
      if gain[k+1] < 0
        let crossing = k
        let k = npts
      end
    end
    let k = k + 1
  end
  if crossing >= 0
    let frac = gain[crossing]/(gain[crossing] - gain[crossing+1])
    let fcross = real(frequency[crossing])*(real(frequency[crossing+1])/real(frequency[crossing]))^frac
    let margin = 180 + phase[crossing] + frac*(phase[crossing+1] - phase[crossing])
    let gdc = gain[0]
    echo "info: code $setting loop 2 gain at 1 kHz $&gdc dB, crossover $&fcross Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
    let count = count + 1
  end
  destroy all
end
if count = 6
  let pm_deg = worst
  print pm_deg
else
  echo "info: a loop gain did not cross 0 dB, no margin figure"
end
.endc

.end
