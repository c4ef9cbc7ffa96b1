model_delay: DAC pulse edges after the clock edge, through comparator, clocking and dac
* ==============================================================================
* model_delay.cir  Loop delay and DAC pulse edges, for the resonator model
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
ibd    vdd    ibd    10u
rbd    vdd    ibd    5Meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* Rising edges at 10 ns and every 62.5 ns after, as in the loop delay bench.

vclk   clks   0      pulse(0 {vdd} 9.95n 100p 100p 31.15n 62.5n)
rclk   clks   clkin  50
xckb   ck     clkin  vdd    vss  sg13g2_buf_4
xwck   ck     vss    cparasitic c=30f

* ------------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------------

* 25 mV of overdrive, set at each falling edge for the next rising edge, gives
* the decisions +1, -1, +1, +1 at edges 0 to 3. It lies well above the
* comparator's sampled offsets (4.5 and 7.3 mV in two mismatch samples at tt,
* where 1 mV gave wrong decisions), and below the hundreds of mV that the
* resonator output brings to most decisions, so the model's pulse edges are
* those of a decision made in the loop; the loop delay bench keeps the 1 mV
* worst case of the specification. Each pulse edge is then seen once where the
* current steps from or to zero, or from the HRZ to the RZ level.

vinp   sinp   0      pwl(0 {vdd/2+12.5m} 41.25n {vdd/2+12.5m} 42.25n {vdd/2-12.5m}
+                        103.75n {vdd/2-12.5m} 104.75n {vdd/2+12.5m})
vinn   sinn   0      pwl(0 {vdd/2-12.5m} 41.25n {vdd/2-12.5m} 42.25n {vdd/2+12.5m}
+                        103.75n {vdd/2+12.5m} 104.75n {vdd/2-12.5m})
rinp   sinp   cinp   200
rinn   sinn   cinn   200
xwcp   cinp   vss    cparasitic c=25f
xwcn   cinn   vss    cparasitic c=25f

* ------------------------------------------------------------------------------
* Comparator, clocking and DAC, wired as in the analog top
* ------------------------------------------------------------------------------

xcmp   cinp   cinn   ck     dq     deq    outp   outn   ibc    vdd    vss    comparator
xclk   ck     outp   outn   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz dout
+      dith   dithen dq     deq    vdd    vss    clocking
xdac   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz dacp   dacn   ibd    vdd    vss    dac
xtun   tunq   ck     dout   high   vdd    vss    sg13g2_dfrbpq_1

vhigh  high   0      {vdd}
vdith  sdith  0      0
rdith  sdith  dith   1k
vdien  sdien  0      0
rdien  sdien  dithen 1k

xwop   outp   vss    cparasitic c=5f
xwon   outn   vss    cparasitic c=5f
xwrz   d_rz   vss    cparasitic c=10f
xwrzb  d_rzb  vss    cparasitic c=10f
xwhz   d_hrz  vss    cparasitic c=10f
xwhzb  d_hrzb vss    cparasitic c=10f
xwenr  en_rz  vss    cparasitic c=10f
xwenh  en_hrz vss    cparasitic c=10f
xwdo   dout   vss    cparasitic c=10f
xwdq   dq     vss    cparasitic c=5f
xwdeq  deq    vss    cparasitic c=5f
xwdp   dacp   vss    cparasitic c=15f
xwdn   dacn   vss    cparasitic c=15f

* ------------------------------------------------------------------------------
* Summing-node stand-ins
* ------------------------------------------------------------------------------

* In place of the resonator, each DAC output sees a 300 Ohm rppd to V_x (the
* opamp's closed-loop impedance) and a 0.86 pF cmim (the summing node's own
* capacitance). The ammeters sit at the DAC pins, so they read the DAC's
* output current itself, and the model adds the summing node's response.

vamp   dacp   sp     0
vamn   dacn   sn     0
xrsp   sp     vxp    vss    rppd w=1u l=1.16u b=0
xrsn   sn     vxn    vss    rppd w=1u l=1.16u b=0
xcsp   sp     vss    cap_cmim w=24u l=24u
xcsn   sn     vss    cap_cmim w=24u l=24u
vxp    vxp    0      {vdd/6}
vxn    vxn    0      {vdd/6}

.save v(ck) v(vdd) i(vamp) i(vamn)

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Every edge is timed where the current passes the middle of its step, and
* given after the rising clock edge of the decision that the pulse carries.
* The run ends just after the HRZ pulse of edge 2, because the clocking's
* delay cells need many time points (about a minute at tt).

.control
set num_threads=1
set noaskquit

tran 100p 210n
meas tran vsupply find v(vdd) at=5n
let vhalf = vsupply/2
meas tran tck0 when v(ck)=$&vhalf rise=1
meas tran tck1 when v(ck)=$&vhalf rise=2
meas tran tck2 when v(ck)=$&vhalf rise=3

* current levels: RZ into i1n after edge 0, HRZ into i1p after edges 0 and 2,
* RZ into i1p after edge 1
meas tran rzn avg i(vamn) from=25n to=38n
meas tran hrzp avg i(vamp) from=55n to=70n
meas tran rzp avg i(vamp) from=85n to=100n
meas tran hrzp2 avg i(vamp) from=180n to=195n
meas tran hrzn avg i(vamn) from=115n to=130n

* RZ edges: edge 0 (+1) into i1n from zero, edge 1 (-1) into i1p from HRZ
let level = rzn/2
meas tran rzon0 when i(vamn)=$&level rise=1 td=5n
meas tran rzoff0 when i(vamn)=$&level fall=1 td=30n
let level = (hrzp + rzp)/2
meas tran rzon1 when i(vamp)=$&level rise=1 td=70n
let level = rzp/2
meas tran rzoff1 when i(vamp)=$&level fall=1 td=95n

* HRZ edges: edge 1 (-1) into i1n from zero, edge 2 (+1) into i1p from zero,
* which edge 3 ends as its own RZ goes to i1n
let level = hrzn/2
meas tran hrzon1 when i(vamn)=$&level rise=1 td=100n
let level = hrzp2/2
meas tran hrzon2 when i(vamp)=$&level rise=1 td=165n
meas tran hrzoff2 when i(vamp)=$&level fall=1 td=185n

let rz_start = ((rzon0 - tck0) + (rzon1 - tck1))/2
let rz_stop = ((rzoff0 - tck0) + (rzoff1 - tck1))/2
let hrz_start = ((hrzon1 - tck1) + (hrzon2 - tck2))/2
let hrz_stop = hrzoff2 - tck2
let spread = abs((rzon0 - tck0) - (rzon1 - tck1))
echo "info: RZ starts $&rzon0 and $&rzon1 s, stops $&rzoff0 and $&rzoff1 s; clock edges $&tck0 $&tck1 $&tck2 s"
echo "info: RZ start differs by $&spread s between the decisions"
echo "delay: $&rz_start $&rz_stop $&hrz_start $&hrz_stop"
echo "levels: $&rzn $&rzp $&hrzp $&hrzn $&hrzp2"
.endc

.end
