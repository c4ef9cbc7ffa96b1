trim: resonator centre and Q against the array code
* ==============================================================================
* trim.sp  Binary search of the array code for a 4 MHz centre
* ==============================================================================

.include spice/resonator.spice

.param code = 64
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

* Both DAC sources steered to their dumps, so no DC enters the summing nodes.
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
* Search
* ------------------------------------------------------------------------------

* Each step finds the peak of |v1/vin| on a log sweep (0.23 % a point) and
* interpolates a parabola through the three points around it. The two codes
* that bracket 4 MHz are then swept linearly over +/-1.5 % in 200 Hz steps.
* Peaks are found with vector operations, because a loop over the points in
* the control language took as long as the sweep's points.
* Q is the centre over the -3 dB width, signed by Re(v1/vin) at the peak,
* which is negative when the poles lie in the right half plane.

.control
set noaskquit
save v1p v1n

let target = 4e6
let centre = vector(128)
let lo = 0
let hi = 127
let step = 0
let done = 0

* binary search on the coarse centre
let todo = 2
let probe = 0
while done = 0
  if todo = 2
    let probe = lo
  end
  if todo = 1
    let probe = hi
  end
  if todo = 0
    let probe = floor((lo + hi)/2)
  end
  alterparam code=$&probe
  reset
  ac dec 1000 2.0meg 8.5meg
  let mag = abs(v(v1p) - v(v1n))
  let freq = real(frequency)
  let n = length(mag)
  let index = vector(n)
  let inner = (index ge 1) * (index le n - 2)
  let hit = (mag * inner) ge vecmax(mag * inner)
  let imax = floor(mean(hit * index) / mean(hit))
  let ym = ln(mag[imax-1])
  let y0 = ln(mag[imax])
  let yp = ln(mag[imax+1])
  let xm = ln(freq[imax-1])
  let x0 = ln(freq[imax])
  let xp = ln(freq[imax+1])
  let den = ym - 2*y0 + yp
  let fpeak = freq[imax]
  if den < 0
    let fpeak = exp(x0 + 0.5*(xp - x0)*(ym - yp)/den)
  end
  let centre[probe] = fpeak
  echo "info: code $&probe coarse centre $&fpeak Hz"
  destroy all

  if todo > 0
    let todo = todo - 1
    if todo = 0
      if centre[lo] <= target
        let done = 1
        let hi = lo
      end
      if centre[hi] > target
        let done = 1
        let lo = hi
      end
    end
  else
    if centre[probe] > target
      let lo = probe
    else
      let hi = probe
    end
  end
  if hi - lo <= 1
    let done = 1
  end
end

* fine sweep of both bracketing codes
let best = -1
let besterr = 1
let bestq = 0
foreach pick lo hi
  let probe = $pick
  if probe >= 0
    alterparam code=$&probe
    reset
    let fstart = centre[probe]*0.985
    let fstop = centre[probe]*1.015
    ac lin 601 $&fstart $&fstop
    let h = (v(v1p) - v(v1n))
    let mag = abs(h)
    let freq = real(frequency)
    let n = length(mag)
    let index = vector(n)
    let inner = (index ge 1) * (index le n - 2)
    let hit = (mag * inner) ge vecmax(mag * inner)
    let imax = floor(mean(hit * index) / mean(hit))
    let ym = mag[imax-1]
    let y0 = mag[imax]
    let yp = mag[imax+1]
    let den = ym - 2*y0 + yp
    let fpeak = freq[imax]
    if den < 0
      let fpeak = freq[imax] + 0.5*(freq[imax+1] - freq[imax])*(ym - yp)/den
    end
    let mpeak = y0
    let level = mpeak/sqrt(2)
    let flow = 0
    let i = imax
    while i > 0
      if mag[i-1] < level
        let flow = freq[i-1] + (freq[i] - freq[i-1])*(level - mag[i-1])/(mag[i] - mag[i-1])
        let i = 0
      end
      let i = i - 1
    end
    let fhigh = 0
    let i = imax
    while i < n - 1
      if mag[i+1] < level
        let fhigh = freq[i] + (freq[i+1] - freq[i])*(mag[i] - level)/(mag[i] - mag[i+1])
        let i = n
      end
      let i = i + 1
    end
    let qsign = 1
    if real(h[imax]) < 0
      let qsign = -1
    end
    if flow > 0
      if fhigh > 0
        let qbw = qsign*fpeak/(fhigh - flow)
      end
    end
    if flow = 0
      let qbw = qsign*mpeak*39.5e3/12e3
    end
    if fhigh = 0
      let qbw = qsign*mpeak*39.5e3/12e3
    end
    let err = 100*abs(fpeak/target - 1)
    echo "info: code $&probe centre $&fpeak Hz, error $&err %, Q $&qbw"
    if err < besterr
      let besterr = err
      let best = probe
      let bestq = qbw
    end
    if lo = hi
      break
    end
    destroy all
  end
end

let best_code = best
let q = bestq
let q_abs = abs(bestq)
print best_code
print q
print q_abs
if best > 0
  if best < 127
    let centre_error_pct = besterr
    print centre_error_pct
  else
    echo "info: best code is 127, the array ran out of range, no centre figure"
  end
else
  echo "info: best code is 0, the array ran out of range, no centre figure"
end
.endc

.end
