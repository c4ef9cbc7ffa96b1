dither_step: comparator threshold with the retimed dither bit at 1 and at 0
* ==============================================================================
* dither_step.sp  Threshold step of the comparator dither current
* ==============================================================================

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

* First rising edge at 10 ns, period 62.5 ns, 50% duty at the 50% points.

vclk   clks   0      pulse(0 {vdd} 9.95n 100p 100p 31.15n 62.5n)
rclk   clks   clkin  50
xckb   ck     clkin  vdd    vss  sg13g2_buf_4
xwck   ck     vss    cparasitic c=30f                           $ clock route to comparator and clocking

* ------------------------------------------------------------------------------
* Dither bits
* ------------------------------------------------------------------------------

* The source stands in for the tuner's LFSR register: the bit toggles every
* clock and changes 1 ns after the rising edge, as the register's output does.
* The enable is high from the start.

vdith  sdith  0      pulse(0 {vdd} 10.95n 100p 100p 62.4n 125n)
rdith  sdith  dith   1k
vdien  sdien  0      {vdd}
rdien  sdien  dithen 1k

xwdt   dith   vss    cparasitic c=10f                           $ tuner to the analog top
xwdq   dq     vss    cparasitic c=5f                            $ clocking to comparator
xwdeq  deq    vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------------

* The measurement sets both sources 20 ns before each edge, in the low phase.
vinp   sinp   0      {vdd/2}
vinn   sinn   0      {vdd/2}
rinp   sinp   v1p    200                                        $ resonator output impedance
rinn   sinn   v1n    200
xwv1p  v1p    vss    cparasitic c=25f                           $ resonator to comparator, 100 um
xwv1n  v1n    vss    cparasitic c=25f

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xcmp   v1p    v1n    ck     dq     deq    outp   outn   ibc    vdd    vss    comparator
xclk   ck     outp   outn   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz dout
+      dith   dithen dq     deq    vdd    vss    clocking

xwop   outp   vss    cparasitic c=5f                            $ comparator to clocking
xwon   outn   vss    cparasitic c=5f

* The DAC's and the tuner's input gates, 2 to 5 fF a pin, are lumped into the
* wire loads of the clocking outputs.
xwrz   d_rz   vss    cparasitic c=12f                           $ clocking to DAC switch drivers
xwrzb  d_rzb  vss    cparasitic c=12f
xwhz   d_hrz  vss    cparasitic c=12f
xwhzb  d_hrzb vss    cparasitic c=12f
xwenr  en_rz  vss    cparasitic c=15f
xwenh  en_hrz vss    cparasitic c=15f
xwdo   dout   vss    cparasitic c=12f                           $ bitstream to the tuner

.save v(vdd) v(outp) v(dq) v(v1p) v(v1n)

* The deck eases reltol to ngspice's default, which halves the run time. The
* searches took the same decisions as at 1e-4 (tt, schematic and extracted).
.option reltol=1e-3

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Two binary searches run interleaved, one on the edges where the retimed
* dither bit is 1 and one where it is 0, each over 160 mV of differential
* input in 8 steps (0.6 mV). The run halts 0.5 ns before each edge to read the
* input at v1, and 42.5 ns after it to read the decision, take the retimed bit
* of the next edge and set the input for it. The searches start at edge 3,
* while the sink servo still settles after the enable. Only the common mode of
* the sinks moves then, which the threshold does not follow.

* A shift is given as the offset that the dither adds to v1 single-ended, so
* dither 1 must give a positive one and dither 0 a negative one.

.control
let period = 62.5n
let first = 3
let steps = 8
let edges = first + 2*steps + 1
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

* search windows of dither 1 and dither 0, differential at the sources
let low = vector(2)
let high = vector(2)
let low[0] = -0.31
let high[0] = -0.15
let low[1] = 0.15
let high[1] = 0.31
let lowv1 = low
let highv1 = high
let taken = vector(2)*0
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
  if k >= first - 1
    let group = 1
    if v(dq)[length(v(dq)) - 1] > vhalf
      let group = 0
    end
    if taken[group] >= steps
      let group = -1
    else
      let guess = (low[group] + high[group])/2
    end
  end
  let pside = vhalf + guess/2
  let nside = vhalf - guess/2
  alter vinp dc = $&pside
  alter vinn dc = $&nside
  let k = k + 1
  resume
end

let threshold = (lowv1 + highv1)/2*1e3
let thr_one = threshold[0]
let thr_zero = threshold[1]
echo "info: thresholds at v1 differential $&thr_one mV with dither 1, $&thr_zero mV with dither 0"
echo "info: decisions per search $&taken"

* a search that ended on an edge of its window found no threshold
let margin = vector(4)
let margin[0] = low[0] + 0.31
let margin[1] = -0.15 - high[0]
let margin[2] = low[1] - 0.15
let margin[3] = 0.31 - high[1]
let lowest = vecmin(margin)
echo "info: search margins $&margin V"
if lowest > 0
  let step_up_mv = -thr_one/2
  let step_down_mv = -thr_zero/2
  let dither_step_mv = step_up_mv
  if -step_down_mv < dither_step_mv
    let dither_step_mv = -step_down_mv
  end
  let threshold_mean_mv = (thr_one + thr_zero)/2
  print step_up_mv step_down_mv dither_step_mv threshold_mean_mv
else
  echo "info: a threshold lies outside its search window, no step figure"
end
.endc

.end
