model_comparator: comparator threshold with the dither off and with either dither bit
* ==============================================================================
* model_comparator.cir  Comparator offset and dither step, for the resonator model
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vgnd   vss    0      0

ibc    vdd    ibc    10u
rbc    vdd    ibc    5Meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* Rising edges at 10 ns and every 62.5 ns after.

vclk   clks   0      pulse(0 {vdd} 9.95n 100p 100p 31.15n 62.5n)
rclk   clks   clkin  50
xckb   ck     clkin  vdd    vss  sg13g2_buf_4
xwck   ck     vss    cparasitic c=30f

* ------------------------------------------------------------------------------
* Dither bits
* ------------------------------------------------------------------------------

* The sources stand in for the retiming flops of clocking, whose outputs
* change just after each falling edge. The bit toggles every clock, and the
* enable rises after edge 8, so the dither is on from edge 9. The clocking
* cell itself is left out, because its delay chain takes most of the time
* points of a run.

vdq    sdq    0      pulse(0 {vdd} 41.45n 100p 100p 62.4n 125n)
rdq    sdq    dq     1k
vdeq   sdeq   0      pwl(0 0 541.45n 0 541.55n {vdd})
rdeq   sdeq   deq    1k

xwdq   dq     vss    cparasitic c=5f
xwdeq  deq    vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------------

* The measurement sets both sources 20 ns before each edge, in the low phase.
vinp   sinp   0      {vdd/2}
vinn   sinn   0      {vdd/2}
rinp   sinp   v1p    200
rinn   sinn   v1n    200
xwv1p  v1p    vss    cparasitic c=25f
xwv1n  v1n    vss    cparasitic c=25f

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------

xcmp   v1p    v1n    ck     dq     deq    outp   outn   ibc    vdd    vss    comparator

* clocking's inputs and the route to them
xwop   outp   vss    cparasitic c=10f
xwon   outn   vss    cparasitic c=10f

.save v(vdd) v(outp) v(dq) v(v1p) v(v1n)

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Three binary searches of the differential input at v1: one with the dither
* off on edges 1 to 8 (7 steps over +/-20 mV, 0.3 mV), then, after two edges
* for the sink servo to settle, two interleaved ones on the edges where the
* retimed bit is 1 and where it is 0 (8 steps each over 160 mV, 0.6 mV). The
* run halts 0.5 ns before each edge to read the input at v1, and 42.5 ns after
* it to read the decision, take the retimed bit of the next edge and set the
* input for it. A threshold is the input at v1 where the decision changes.

.control
set num_threads=1
set noaskquit

let period = 62.5n
let offset_steps = 7
let dither_first = 11
let steps = 8
let edges = dither_first + 2*steps + 1
let k = 0
while k < edges
  let before = 10n + k*period - 0.5n
  let after = 10n + k*period + 42.5n
  stop when time = $&before
  stop when time = $&after
  let k = k + 1
end
let tstop = 10n + edges*period
tran 0.5n $&tstop 0 20n
let vhalf = v(vdd)[length(v(vdd)) - 1]/2

* search windows: dither 1, dither 0, dither off
let low = vector(3)*0
let high = vector(3)*0
let low[0] = -0.31
let high[0] = -0.15
let low[1] = 0.15
let high[1] = 0.31
let low[2] = -0.02
let high[2] = 0.02
let window_low = low
let window_high = high
let lowv1 = low
let highv1 = high
let taken = vector(3)*0
let group = -1
let guess = 0
let input = 0
let k = 0
while k < edges
  let input = v(v1p)[length(v(v1p)) - 1] - v(v1n)[length(v(v1n)) - 1]
  resume
  if group >= 0
    if v(outp)[length(v(outp)) - 1] > vhalf
      let high[group] = guess
      let highv1[group] = input
    else
      let low[group] = guess
      let lowv1[group] = input
    end
    let taken[group] = taken[group] + 1
  end
  let group = -1
  let guess = 0
  if k < offset_steps
    let group = 2
  end
  if k >= dither_first - 1
    let group = 1
    if v(dq)[length(v(dq)) - 1] > vhalf
      let group = 0
    end
    if taken[group] >= steps
      let group = -1
    end
  end
  if group >= 0
    let guess = (low[group] + high[group])/2
  end
  let pside = vhalf + guess/2
  let nside = vhalf - guess/2
  alter vinp dc = $&pside
  alter vinn dc = $&nside
  let k = k + 1
  resume
end

let threshold = (lowv1 + highv1)/2
let margin = vector(6)
let margin[0] = low[0] - window_low[0]
let margin[1] = window_high[0] - high[0]
let margin[2] = low[1] - window_low[1]
let margin[3] = window_high[1] - high[1]
let margin[4] = low[2] - window_low[2]
let margin[5] = window_high[2] - high[2]
let lowest = vecmin(margin)
echo "info: decisions per search $&taken, search margins $&margin V"
if lowest > 0
  let t1 = threshold[0]
  let t0 = threshold[1]
  let toff = threshold[2]
  echo "thresholds: $&toff $&t1 $&t0"
else
  echo "info: a threshold lies outside its search window"
end
.endc

.end
