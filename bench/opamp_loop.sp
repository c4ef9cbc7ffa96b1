Opamp loop gain in both integrators of the resonator
* ==============================================================================
* opamp_loop.sp  Loop gain and phase margin of both opamps
* ==============================================================================

.include spice/servo.spice

* array code, near the typical best code of trim
.param code = 55
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply, bias, input and code
* ------------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vsupa  vdda   0      {vdd}
vgnd   vss    0      0
ibres  vdd    ibias  10u
rbres  vdd    ibias  5Meg
ibcmp  vdd    ibcmp  10u
rbcmp  vdd    ibcmp  5Meg
ibdac  vdd    ibdac  10u
rbdac  vdd    ibdac  5Meg

vinp   sinp   0      {vdd/2}
vinn   sinn   0      {vdd/2}
rsinp  sinp   inp    200
rsinn  sinn   inn    200

vcode6 scode6 0      {vdd*bit6}
vcode5 scode5 0      {vdd*bit5}
vcode4 scode4 0      {vdd*bit4}
vcode3 scode3 0      {vdd*bit3}
vcode2 scode2 0      {vdd*bit2}
vcode1 scode1 0      {vdd*bit1}
vcode0 scode0 0      {vdd*bit0}
rcode6 scode6 code6  1k
rcode5 scode5 code5  1k
rcode4 scode4 code4  1k
rcode3 scode3 code3  1k
rcode2 scode2 code2  1k
rcode1 scode1 code1  1k
rcode0 scode0 code0  1k

* ------------------------------------------------------------------------------
* Resonator, rebuilt with a probe at each opamp output
* ------------------------------------------------------------------------------

* The wiring and every size below follow spice/resonator.spice and must be
* kept in step with it. The opamp, cap_array and servo instances simulate
* their extracted layouts, while the rebuilt wiring, the resistors, sinks,
* reference and bias stay schematic, with the estimated wire loads below in
* place of the core's drawn routing. Only the probes at the opamp outputs are added, and
* the opamps take their supply from their own source so that it can be read.

* integrator 1
xrinp  inp    i1p    vss    rppd w=1u l=152.7u b=0
xrinn  inn    i1n    vss    rppd w=1u l=152.7u b=0
xamp1  i1p    i1n    o1p    o1n    ibamp1 vdda   vss    opamp
xarr1p i1p    v1n    code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array
xarr1n i1n    v1p    code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array

* integrator 2
xr12p  v1p    i2p    vss    rppd w=1u l=46.45u b=0
xr12n  v1n    i2n    vss    rppd w=1u l=46.45u b=0
xamp2  i2p    i2n    o2p    o2n    ibamp2 vdda   vss    opamp
xarr2p i2p    v2n    code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array
xarr2n i2n    v2p    code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array

* resonator feedback
xr21p  v2p    i1n    vss    rppd w=1u l=46.45u b=0
xr21n  v2n    i1p    vss    rppd w=1u l=46.45u b=0

* summing-node sinks
xsk1p  i1p    ctrl1  vss    vss    sg13_lv_nmos w=10u l=1u ng=4
xsk1n  i1n    ctrl1  vss    vss    sg13_lv_nmos w=10u l=1u ng=4
xsk2p  i2p    ctrl2  vss    vss    sg13_lv_nmos w=6u  l=1u ng=2
xsk2n  i2n    ctrl2  vss    vss    sg13_lv_nmos w=6u  l=1u ng=2

* servo amplifiers and reference
xsrv1  i1p    i1n    ref    ctrl1  pbias  vdd    vss    servo
xsrv2  i2p    i2n    ref    ctrl2  pbias  vdd    vss    servo
xref1  vdd    ref5   vss    rppd w=0.5u l=39.1u b=0
xref2  ref5   ref4   vss    rppd w=0.5u l=39.1u b=0
xref3  ref4   ref3   vss    rppd w=0.5u l=39.1u b=0
xref4  ref3   ref2   vss    rppd w=0.5u l=39.1u b=0
xref5  ref2   ref    vss    rppd w=0.5u l=39.1u b=0
xref6  ref    vss    vss    rppd w=0.5u l=39.1u b=0
xcref  ref    vss    cap_cmim w=25.8u l=25.8u

* bias distribution
xbin   ibias  ibias  vss    vss    sg13_lv_nmos w=4u l=2u ng=2
xbmir  pbias  ibias  vss    vss    sg13_lv_nmos w=4u l=2u ng=2
xbdio  pbias  pbias  vdd    vdd    sg13_lv_pmos w=8u l=2u ng=4
xbam1  ibamp1 pbias  vdd    vdd    sg13_lv_pmos w=8u l=2u ng=4
xbam2  ibamp2 pbias  vdd    vdd    sg13_lv_pmos w=8u l=2u ng=4

* estimated wire loads
xw1p   i1p    vss    cparasitic c=20f
xw1n   i1n    vss    cparasitic c=20f
xw2p   i2p    vss    cparasitic c=20f
xw2n   i2n    vss    cparasitic c=20f
xwo1p  v1p    vss    cparasitic c=30f
xwo1n  v1n    vss    cparasitic c=30f
xwo2p  v2p    vss    cparasitic c=30f
xwo2n  v2n    vss    cparasitic c=30f
xwc1   ctrl1  vss    cparasitic c=10f
xwc2   ctrl2  vss    cparasitic c=10f

* ------------------------------------------------------------------------------
* Loads outside the resonator
* ------------------------------------------------------------------------------

* DAC with both pulses disabled, so its currents go to the dumps and only its
* output capacitance loads the summing nodes
xdac   drz    drzb   dhrz   dhrzb  enrz   enhrz  i1p    i1n    ibdac  vdd    vss    dac
vdrz   sdrz   0      0
vdrzb  sdrzb  0      {vdd}
vdhrz  sdhrz  0      0
vdhrzb sdhrzb 0      {vdd}
venrz  senrz  0      0
venhrz senhrz 0      0
rdrz   sdrz   drz    1k
rdrzb  sdrzb  drzb   1k
rdhrz  sdhrz  dhrz   1k
rdhrzb sdhrzb dhrzb  1k
renrz  senrz  enrz   1k
renhrz senhrz enhrz  1k

* comparator with its clock held low (reset)
vclk   sclk   0      0
rclk   sclk   clk    50
vdith  sdith  0      0
rdith  sdith  dith   1k
vdien  sdien  0      0
rdien  sdien  dithen 1k
xcmp   v1p    v1n    clk    dith   dithen cmpp   cmpn   ibcmp  vdd    vss    comparator
* stand-in for clocking, whose register would sit metastable at the operating point
xwcmpp cmpp   vss    cparasitic c=10f                                   $ clocking inputs and wire
xwcmpn cmpn   vss    cparasitic c=10f

* estimated wire loads of the top
xwv1p  v1p    vss    cparasitic c=25f                                   $ resonator to comparator
xwv1n  v1n    vss    cparasitic c=25f
xwi1p  i1p    vss    cparasitic c=15f                                   $ DAC to summing node
xwi1n  i1n    vss    cparasitic c=15f

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

* Each probe is a series source from the opamp pin to the network and a shunt
* source into the network side. Both carry no DC.
vpr1p  v1p    o1p    dc 0 ac 0
vpr1n  v1n    o1n    dc 0 ac 0
ipr1p  0      v1p    dc 0 ac 0
ipr1n  0      v1n    dc 0 ac 0
vpr2p  v2p    o2p    dc 0 ac 0
vpr2n  v2n    o2n    dc 0 ac 0
ipr2p  0      v2p    dc 0 ac 0
ipr2n  0      v2n    dc 0 ac 0

* The CMFB loop closes inside the opamp, behind the output pins, so a probe
* there cannot break it. Its loop gain is taken as the product of the sense
* divider (current into both outputs) and the path from the sense node back
* round to the outputs (current into the sense node). The divider loads the
* outputs with under 5% of their admittance, and the product stays within
* 0.3 dB and 1 deg of a true break up to five times the crossover.
icm1   0      xamp1.cmsense dc 0 ac 0
icm2   0      xamp2.cmsense dc 0 ac 0

.control

* operating point
op
let vx1 = (v(i1p) + v(i1n))/2
let vx2 = (v(i2p) + v(i2n))/2
let vo1 = (v(v1p) + v(v1n))/2
let vo2 = (v(v2p) + v(v2n))/2
let vhalf = v(vdd)/2
let iamp = -i(vsupa)*1e3/2
echo "info: summing nodes V_x $&vx1 V (integrator 1), $&vx2 V (integrator 2)"
echo "info: output common mode $&vo1 V (integrator 1), $&vo2 V (integrator 2), vdd/2 $&vhalf V"
echo "info: supply current $&iamp mA per opamp"

* Middlebrook double injection, differential, opamp 1 then opamp 2. Run one
* injects a series voltage, run two a shunt current.
alter vpr1p acmag = 0.5
alter vpr1n acmag = 0.5
alter vpr1n acphase = 180
ac dec 40 1e3 30e9
alter vpr1p acmag = 0
alter vpr1n acmag = 0
alter ipr1p acmag = 1
alter ipr1n acmag = 1
alter ipr1n acphase = 180
ac dec 40 1e3 30e9
alter ipr1p acmag = 0
alter ipr1n acmag = 0

alter vpr2p acmag = 0.5
alter vpr2n acmag = 0.5
alter vpr2n acphase = 180
ac dec 40 1e3 30e9
alter vpr2p acmag = 0
alter vpr2n acmag = 0
alter ipr2p acmag = 1
alter ipr2n acmag = 1
alter ipr2n acphase = 180
ac dec 40 1e3 30e9
alter ipr2p acmag = 0
alter ipr2n acmag = 0

* common mode: current into both outputs gives the sense divider, current
* into the sense node gives the rest of the CMFB loop
alter ipr1p acmag = 1
alter ipr1n acmag = 1
alter ipr1n acphase = 0
ac dec 40 1e3 30e9
alter ipr1p acmag = 0
alter ipr1n acmag = 0
alter icm1 acmag = 1
ac dec 40 1e3 30e9
alter icm1 acmag = 0

alter ipr2p acmag = 1
alter ipr2n acmag = 1
alter ipr2n acphase = 0
ac dec 40 1e3 30e9
alter ipr2p acmag = 0
alter ipr2n acmag = 0
alter icm2 acmag = 1
ac dec 40 1e3 30e9
alter icm2 acmag = 0

* loop gains, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv1 = -(ac1.v(o1p) - ac1.v(o1n))/(ac1.v(v1p) - ac1.v(v1n))
let di1 = ac2.i(vpr1p) - ac2.i(vpr1n)
let ti1 = di1/(2 - di1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(ac3.v(o2p) - ac3.v(o2n))/(ac3.v(v2p) - ac3.v(v2n))
let di2 = ac4.i(vpr2p) - ac4.i(vpr2n)
let ti2 = di2/(2 - di2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tc1 = -(ac5.v(xamp1.cmsense)/(ac5.v(o1p) + ac5.v(o1n)))*((ac6.v(o1p) + ac6.v(o1n))/ac6.v(xamp1.cmsense))
let tc2 = -(ac7.v(xamp2.cmsense)/(ac7.v(o2p) + ac7.v(o2n)))*((ac8.v(o2p) + ac8.v(o2n))/ac8.v(xamp2.cmsense))

* open-loop gain of each opamp, from the voltage runs
let a1 = (ac1.v(o1p) - ac1.v(o1n))/(ac1.v(i1p) - ac1.v(i1n))
let a2 = (ac3.v(o2p) - ac3.v(o2n))/(ac3.v(i2p) - ac3.v(i2n))
let a1db = db(a1[0])
let a2db = db(a2[0])
echo "info: open-loop gain at 1 kHz $&a1db dB (opamp 1), $&a2db dB (opamp 2)"

* Crossover is the last fall through 0 dB, above the notch that the resonator
* puts in the loop gain at 4 MHz. It is interpolated in log frequency, and the
* margin comes from the principal phase, valid for phases from -360 to 0 deg.
let ugb = vector(4)
let pm = vector(4)
let found = vector(4)
let lf = log10(real(frequency))
let slot = 0
foreach name t1 t2 tc1 tc2
  let gain = db($name)
  let phase = 180*ph($name)/pi
  let i = length(gain) - 1
  while i gt 0
    if gain[i-1] ge 0
      break
    end
    let i = i - 1
  end
  if (i gt 0) & (gain[length(gain) - 1] lt 0)
    let share = gain[i-1]/(gain[i-1] - gain[i])
    let ugb[slot] = 10^(lf[i-1] + share*(lf[i] - lf[i-1]))
    let step = phase[i] - phase[i-1]
    let step = step - 360*(step gt 180) + 360*(step lt -180)
    let cross = phase[i-1] + share*step
    let cross = cross - 360*(cross gt 180) + 360*(cross le -180)
    let pm[slot] = cross + 180 - 360*(cross gt 0)
    let found[slot] = 1
  else
    echo "info: loop gain $name never falls through 0 dB"
  end
  let slot = slot + 1
end

let ugbc1 = ugb[2]/1e6
let ugbc2 = ugb[3]/1e6
let pmc1 = pm[2]
let pmc2 = pm[3]
echo "info: CMFB crossover $&ugbc1 MHz at $&pmc1 deg (opamp 1), $&ugbc2 MHz at $&pmc2 deg (opamp 2)"

if found[0]
  let ugb1_mhz = ugb[0]/1e6
  let pm1_deg = pm[0]
  print ugb1_mhz pm1_deg
end
if found[1]
  let ugb2_mhz = ugb[1]/1e6
  let pm2_deg = pm[1]
  print ugb2_mhz pm2_deg
end
if found[2] & found[3]
  let cm_pm_deg = pm[2]
  if pm[3] lt pm[2]
    let cm_pm_deg = pm[3]
  end
  print cm_pm_deg
end
.endc

.end
