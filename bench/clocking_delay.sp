clocking_delay: clock edge to the DAC enables through the delay chain
* ==============================================================================
* clocking_delay.sp  Clock to DAC enable delay of the clocking cell
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vgnd   vss    0      0

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* First rising edge at 10 ns, period 62.5 ns, 50% duty at the 50% points.

vclk   sclk   0      pulse(0 {vdd} 9.95n 100p 100p 31.15n 62.5n)
rclk   sclk   clk    50

* ------------------------------------------------------------------------------
* Decision
* ------------------------------------------------------------------------------

* The comparator's output latch is stood in for by one kit NAND on each side.
* The decision settles 1.5 ns after each rising edge and alternates in sign.

vdecp  sdecp  0      pulse(0 {vdd} 11.45n 100p 100p 62.4n 125n)
vdecn  sdecn  0      pulse({vdd} 0 11.45n 100p 100p 62.4n 125n)
rdecp  sdecp  decp   50
rdecn  sdecn  decn   50
xltp   outp   decp   vdd    vdd  vss  sg13g2_nand2_1
xltn   outn   decn   vdd    vdd  vss  sg13g2_nand2_1

* dither bits from the tuner, held low
vdith  sdith  0      0
rdith  sdith  dith   1k
vdien  sdien  0      0
rdien  sdien  dithen 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xclk   clk    outp   outn   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz dout
+      dith   dithen dq     deq    vdd    vss    clocking

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* DAC drivers: the data on the B pins of four NANDs, each enable on the A
* pins of two NANDs and on one dump inverter
xnrzp  nrzp   en_rz  d_rzb  vdd  vss  sg13g2_nand2_1
xnrzn  nrzn   en_rz  d_rz   vdd  vss  sg13g2_nand2_1
xnhzp  nhzp   en_hrz d_hrz  vdd  vss  sg13g2_nand2_1
xnhzn  nhzn   en_hrz d_hrzb vdd  vss  sg13g2_nand2_1
xirzd  irzd   en_rz         vdd  vss  sg13g2_inv_1
xihzd  ihzd   en_hrz        vdd  vss  sg13g2_inv_1

* the tuner's input register
xtun   tunq   clk    dout   vdd    vdd  vss  sg13g2_dfrbpq_1

* comparator's dither drivers
xdinv  dqb    dq            vdd  vss  sg13g2_inv_1
xdnp   ndp    dq     deq    vdd  vss  sg13g2_nand2_1
xdnn   ndn    dqb    deq    vdd  vss  sg13g2_nand2_1

* routes between the cells, as in the analog top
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

.save v(clk) v(en_rz) v(en_hrz) v(vdd)

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* The second rising edge is timed, so that the chain starts from a settled
* state.

.control
tran 20p 85n

meas tran vsupply find v(vdd) at=5n
let vhalf = vsupply/2
meas tran tck when v(clk)=$&vhalf rise=2
meas tran trz when v(en_rz)=$&vhalf rise=2
meas tran thz when v(en_hrz)=$&vhalf fall=2

let enable_delay_ns = (trz-tck)*1e9
let hrz_delay = (thz-tck)*1e9
echo "info: clock to en_hrz falling $&hrz_delay ns"
print enable_delay_ns
.endc

.end
