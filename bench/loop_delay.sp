loop_delay: comparator clock edge to RZ DAC current step, 1 mV overdrive
* ==============================================================================
* loop_delay.sp  Comparator, clocking and DAC delay testbench
* ==============================================================================

.include spice/resonator.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vgnd   vss    0      0

ibc    vdd    ibc    10u
rbc    vdd    ibc    5Meg
ibd    vdd    ibd    10u
rbd    vdd    ibd    5Meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* First rising edge at 10 ns, period 62.5 ns, 50% duty at the 50% points.

vclk   clks   0      pulse(0 {vdd} 9.95n 100p 100p 31.15n 62.5n)
rclk   clks   clkin  50
xckb   ck     clkin  vdd    vss  sg13g2_buf_4
xwck   ck     vss    cparasitic c=30f                           $ clock route to comparator and clocking

* ------------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------------

* The overdrive changes sign at every falling edge, so each decision follows
* one of the opposite sign (+1 at edges 0 and 2, -1 at edge 1).

vinp   sinp   0      pulse({vdd/2+0.5m} {vdd/2-0.5m} 41.25n 1n 1n 61.5n 125n)
vinn   sinn   0      pulse({vdd/2-0.5m} {vdd/2+0.5m} 41.25n 1n 1n 61.5n 125n)
rinp   sinp   cinp   100
rinn   sinn   cinn   100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xcmp   cinp   cinn   ck     dq     deq    outp   outn   ibc    vdd    vss    comparator
xclk   ck     outp   outn   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz dout
+      dith   dithen dq     deq    vdd    vss    clocking
xdac   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz dacp   dacn   ibd    vdd    vss    dac

xtun   tunq   ck     dout   high   vdd    vss    sg13g2_dfrbpq_1   $ the tuner's input register

* dither off, as the tuner leaves it with a loud input
vdith  sdith  0      0
rdith  sdith  dith   1k
vdien  sdien  0      0
rdien  sdien  dithen 1k

* ------------------------------------------------------------------------------
* Routes between the cells, as in the analog top
* ------------------------------------------------------------------------------

xwop   outp   vss    cparasitic c=5f                            $ comparator to clocking
xwon   outn   vss    cparasitic c=5f
xwrz   d_rz   vss    cparasitic c=10f                           $ clocking to DAC switches
xwrzb  d_rzb  vss    cparasitic c=10f
xwhz   d_hrz  vss    cparasitic c=10f
xwhzb  d_hrzb vss    cparasitic c=10f
xwenr  en_rz  vss    cparasitic c=10f
xwenh  en_hrz vss    cparasitic c=10f
xwdo   dout   vss    cparasitic c=10f                           $ bitstream to the tuner
xwdq   dq     vss    cparasitic c=5f                            $ retimed dither to comparator
xwdeq  deq    vss    cparasitic c=5f
xwdp   dacp   vss    cparasitic c=15f                           $ DAC to summing node, 60 um
xwdn   dacn   vss    cparasitic c=15f

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------

* The resonator at code 64 is the DAC's load, with its own opamps holding the
* summing nodes. Its outputs are left free, because the comparator is driven
* from the sources above to set the overdrive exactly. The 0 V sources are the
* ammeters for the current into each summing node.

vamp   dacp   i1p    0
vamn   dacn   i1n    0
xres   rinp   rinn   i1p    i1n    v1p    v1n    v2p    v2n
+      code6  code5  code4  code3  code2  code1  code0  ibr    vdd    vss    resonator
ibr    vdd    ibr    10u
rbr    vdd    ibr    5Meg

vsig   sig    0      {vdd/2}
rsigp  sig    rinp   200
rsign  sig    rinn   200

vhigh  high   0      {vdd}
rc6    high   code6  1k
rc5    0      code5  1k
rc4    0      code4  1k
rc3    0      code3  1k
rc2    0      code2  1k
rc1    0      code1  1k
rc0    0      code0  1k

.save v(ck) v(vdd) i(vamp) i(vamn)

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* The step is timed at the middle between the current just before the edge and
* the settled RZ current, because the previous decision's HRZ current flows
* into the same node until the RZ pulse starts.

.control
tran 100p 167n

meas tran vsupply find v(vdd) at=5n
let vhalf = vsupply/2

* edge 1, decision -1, RZ current into i1p
meas tran tck1 when v(ck)=$&vhalf rise=2
meas tran ihrz avg i(vamp) from=50n to=71n
meas tran ipre1 avg i(vamp) from=63n to=72n
meas tran irzp avg i(vamp) from=87.5n to=102.5n
meas tran ioff avg i(vamn) from=87.5n to=102.5n
let ith1 = (ipre1+irzp)/2
meas tran tstep1 when i(vamp)=$&ith1 rise=1 td=72.5n

* edge 2, decision +1, RZ current into i1n
meas tran tck2 when v(ck)=$&vhalf rise=3
meas tran ipre2 avg i(vamn) from=126n to=134n
meas tran irzn avg i(vamn) from=150n to=165n
let ith2 = (ipre2+irzn)/2
meas tran tstep2 when i(vamn)=$&ith2 rise=1 td=135n

let dneg = (tstep1-tck1)*1e9
let dpos = (tstep2-tck2)*1e9
let delay_ns = dpos
if dneg > dpos
  let delay_ns = dneg
end
let ratio = irzp/ihrz
meas tran tend1 when i(vamp)=$&ith1 fall=1 td=100n
let width = (tend1-tstep1)*1e9

echo "info: delay for +1 decision $&dpos ns, for -1 decision $&dneg ns"
echo "info: RZ current $&irzn A into i1n and $&irzp A into i1p"
echo "info: HRZ current $&ihrz A into i1p, RZ over HRZ $&ratio (target 2.4142)"
echo "info: current into i1n during the RZ pulse into i1p $&ioff A"
echo "info: RZ pulse width $&width ns (half period 31.25 ns)"
print delay_ns
.endc

.end
