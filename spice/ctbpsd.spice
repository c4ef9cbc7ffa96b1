* ==============================================================================
* ctbpsd.spice  Bandpass sigma-delta modulator, analog top
* ==============================================================================

.include resonator.spice

.subckt ctbpsd inp inn clk code6 code5 code4 code3 code2 code1 code0 dither dither_en ibias dout vdd vss

* ------------------------------------------------------------------------------
* Bias distribution
* ------------------------------------------------------------------------------

* Each block's ibias pin sinks 10 uA into its own diode, so the top only copies
* the pin current three times with long-channel mirrors.

xbin   ibias  ibias  vss    vss  sg13_lv_nmos w=4u l=2u ng=2   $ 10 uA input diode
xbmir  pbias  ibias  vss    vss  sg13_lv_nmos w=4u l=2u ng=2   $ 1:1 into the p diode
xbdio  pbias  pbias  vdd    vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA, four 2.5 uA fingers
xbres  ibres  pbias  vdd    vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA into the resonator
xbcmp  ibcmp  pbias  vdd    vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA into the comparator
xbdac  ibdac  pbias  vdd    vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA into the DAC
xcbias pbias  vdd    cap_cmim w=25.8u l=25.8u                  $ 1 pF, keeps supply steps off the mirrors

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

xclkb  clkint clk    vdd    vss  sg13g2_buf_4                  $ one buffer times comparator and clocking

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xres   inp inn i1p i1n v1p v1n v2p v2n
+      code6 code5 code4 code3 code2 code1 code0 ibres vdd vss resonator
xcmp   v1p v1n clkint dither_q dither_en_q outp outn ibcmp vdd vss comparator
xclock clkint outp outn d_rz d_rzb d_hrz d_hrzb en_rz en_hrz dout
+      dither dither_en dither_q dither_en_q vdd vss clocking
xdac   d_rz d_rzb d_hrz d_hrzb en_rz en_hrz i1p i1n ibdac vdd vss dac

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

xwv1p  v1p    vss  cparasitic c=25f  $ resonator to comparator, 100 um
xwv1n  v1n    vss  cparasitic c=25f
xwi1p  i1p    vss  cparasitic c=15f  $ DAC to summing node, 60 um
xwi1n  i1n    vss  cparasitic c=15f
xwclk  clkint vss  cparasitic c=30f  $ clock to comparator and clocking
xwrz   d_rz   vss  cparasitic c=10f  $ clocking to DAC switches
xwrzb  d_rzb  vss  cparasitic c=10f
xwhrz  d_hrz  vss  cparasitic c=10f
xwhrzb d_hrzb vss  cparasitic c=10f
xwenr  en_rz  vss  cparasitic c=10f
xwenh  en_hrz vss  cparasitic c=10f
xwop   outp   vss  cparasitic c=5f   $ comparator to clocking
xwon   outn   vss  cparasitic c=5f
xwdq   dither_q    vss  cparasitic c=5f   $ clocking to comparator
xwdeq  dither_en_q vss  cparasitic c=5f

.ends ctbpsd
