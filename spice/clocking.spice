* ==============================================================================
* clocking.spice  DAC pulse timing, HRZ register and bitstream output
* ==============================================================================

.subckt clocking clk outp outn d_rz d_rzb d_hrz d_hrzb en_rz en_hrz dout dither dither_en
+                dither_q dither_en_q vdd vss

* ------------------------------------------------------------------------------
* Loop delay
* ------------------------------------------------------------------------------

* Both pulses start from the clock alone, so a late decision shortens no pulse.
* The chain must stay longer than the comparator's decision at fast and -40 C
* and within the loop delay at slow and 85 C. Six slow and three fast cells
* give the enable 1.8 to 4.2 ns after clk on the drawn cell, where its own
* wiring adds 5 to 8% to the cells' schematic delays.

xdl1   ck1    clk    vdd    vss  sg13g2_dlygate4sd3_1
xdl2   ck2    ck1    vdd    vss  sg13g2_dlygate4sd3_1
xdl3   ck3    ck2    vdd    vss  sg13g2_dlygate4sd3_1
xdl4   ck4    ck3    vdd    vss  sg13g2_dlygate4sd3_1
xdl5   ck5    ck4    vdd    vss  sg13g2_dlygate4sd3_1
xdl6   ck6    ck5    vdd    vss  sg13g2_dlygate4sd3_1
xdl7   ck7    ck6    vdd    vss  sg13g2_dlygate4sd1_1
xdl8   ck8    ck7    vdd    vss  sg13g2_dlygate4sd1_1
xdl9   ck9    ck8    vdd    vss  sg13g2_dlygate4sd1_1

* ------------------------------------------------------------------------------
* Pulse enables
* ------------------------------------------------------------------------------

* The enables are plain complements of one delayed clock. The DAC's own
* drivers make each switch close before the one it relieves opens.

xenrz  en_rz  ck9    vdd    vss  sg13g2_buf_2
xenhz  en_hrz ck9    vdd    vss  sg13g2_inv_2

* ------------------------------------------------------------------------------
* RZ data
* ------------------------------------------------------------------------------

xdrz   d_rz   outp   vdd    vss  sg13g2_buf_2
xdrzb  d_rzb  outn   vdd    vss  sg13g2_buf_2

* ------------------------------------------------------------------------------
* HRZ register
* ------------------------------------------------------------------------------

* The register takes the decision at the falling clock edge and holds it for a
* whole period, past the next rising edge plus the loop delay, where the HRZ
* pulse ends.

xckn   ckn    clk    vdd    vss  sg13g2_inv_1
xhreg  hq     hqn    ckn    outp   vdd    vdd  vss  sg13g2_dfrbp_1
xdhz   d_hrz  hq     vdd    vss  sg13g2_buf_2
xdhzb  d_hrzb hqn    vdd    vss  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Dither retiming
* ------------------------------------------------------------------------------

* The tuner's bits change after the rising edge. Taken again at the falling
* edge, the dither current has half a period to settle before the comparator
* samples.

xdreg  dither_q    dqn    ckn    dither    vdd    vdd  vss  sg13g2_dfrbp_1
xereg  dither_en_q deqn   ckn    dither_en vdd    vdd  vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Bitstream
* ------------------------------------------------------------------------------

* dout changes just after the falling edge, so at a rising edge it carries the
* decision taken at the rising edge one period earlier.

xdout  dout   hq     vdd    vss  sg13g2_buf_2

.ends clocking
