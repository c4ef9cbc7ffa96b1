model_resonator: resonator centre and Q at listed codes, by the method of trim
* ==============================================================================
* model_resonator.cir  Transistor AC of the resonator at listed codes
* ==============================================================================

.include @HEADER@
.include @NETLIST@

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
* Centre and Q at each code
* ------------------------------------------------------------------------------

* Each sweep solves the operating point of the extracted core again (about
* 8 s with KLU, which halves it), while an AC point costs under 10 ms, so each
* code takes one linear sweep over +/-3 % about the model's centre at that
* code, in 600 steps of 0.01 %. The model has agreed within 0.2 % at every
* corner run; a centre more than about 2.4 % from the model's leaves a -3 dB
* point outside the sweep at the lowest Q (about 80, at code 0), and that code
* then gets no result, which fails the bench. The peak is interpolated by a
* parabola through the three points around it, the -3 dB points linearly. Q is
* the centre over the -3 dB width, signed by Re(v1/vin) at the peak, as trim
* signs it.
.option klu
.control
set num_threads=1
set noaskquit
save v1p v1n
compose centres values @CENTRES@
let k = 0
foreach pick @CODES@
  let probe = $pick
  alterparam code=$&probe
  reset
  let fstart = centres[k]*0.97
  let fstop = centres[k]*1.03
  let k = k + 1
  set fstart = $&fstart
  set fstop = $&fstop
  ac lin 601 $fstart $fstop
  let h = v(v1p) - v(v1n)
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
  let level = y0/sqrt(2)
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
      let q = qsign*fpeak/(fhigh - flow)
      echo "resonance: $&probe $&fpeak $&q"
    end
  end
  if flow = 0
    echo "info: code $&probe has no -3 dB point below its peak within the sweep"
  end
  if fhigh = 0
    echo "info: code $&probe has no -3 dB point above its peak within the sweep"
  end
  destroy all
end
.endc

.end
