* ==============================================================================
* comparator.spice  Current-mode latched comparator with resistive inputs
* ==============================================================================

* Follows the current-mode comparator of Huang, Design Techniques for Ultra Low
* Voltage CMOS Continuous-Time Filters and Continuous-Time Sigma-Delta
* Modulators, sections 6.2.2 and 7.3.3.

.subckt comparator inp inn clk dither dither_en outp outn ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xmb0   ibias  ibias  db0    vss  sg13_lv_nmos w=8u l=4u ng=2    $ 10 uA pin diode
xrb0   db0    vss    vss    rppd w=1u l=38u b=0                 $ 10 kOhm, 0.1 V degeneration
xmb1   pm     ibias  db1    vss  sg13_lv_nmos w=4u l=4u         $ 5 uA into the PMOS mirror
xrb1   db1    vss    vss    rppd w=0.5u l=38u b=0               $ 20 kOhm, same 0.1 V
xmp0   pm     pm     vdd    vdd  sg13_lv_pmos w=4u l=4u         $ 5 uA mirror diode
xmp1   vcg    pm     vdd    vdd  sg13_lv_pmos w=4u l=4u         $ 5 uA into the gate replica
xmcr   vcg    vcg    srep   vss  sg13_lv_nmos w=3.75u l=2u      $ common-gate replica, same density
xrrep  srep   vss    vss    rppd w=0.5u l=114u b=0              $ 60 kOhm, input nodes near 0.3 V
xcvcg  vcg    vss    cap_cmim w=18u l=18u                       $ 0.5 pF against latch kickback

* ------------------------------------------------------------------------------
* Sink servo
* ------------------------------------------------------------------------------

* A quarter-scale copy of one input branch, fed from vdd/2 through 80 kOhm,
* sets the sinks so that each common-gate device carries 8 uA at every corner.
* The input current moves with vdd and the rppd corner, the integration rate
* does not.

xrdv1  vdd    s2     vss    rppd w=0.5u l=311u b=0              $ 160 kOhm
xrdv2  s2     vss    vss    rppd w=0.5u l=311u b=0              $ 160 kOhm, vdd/2 behind 80 kOhm
xmpq   q      pm     vdd    vdd  sg13_lv_pmos w=1.6u l=4u       $ 2 uA, a quarter of 8 uA
xmcq   q      vcg    s2     vss  sg13_lv_nmos w=1.5u l=2u       $ quarter-scale common-gate device
xmsq   s2     q      dsq    vss  sg13_lv_nmos w=8u l=4u ng=2    $ quarter-scale sink, closes the loop
xrsq   dsq    vss    vss    rppd w=0.5u l=28.5u b=0             $ 14.8 kOhm, four times the sinks'
xcq    q      vss    cap_cmim w=18u l=18u                       $ 0.5 pF, dominant pole of the servo

* While the dither is on, its current adds I_d/2 to each input node at the
* threshold. An eighth of it into the replica raises both sinks by I_d/2, so
* the common-gate devices keep their bias there and the decision is no slower.

xmpr   dr     pm     vdd    vdd  sg13_lv_pmos w=1.06u l=4u      $ I_d/8, 1.35 uA
xswr   dr     dither_en s2  vss  sg13_lv_nmos w=0.5u l=0.13u    $ replica share only while the dither is on

* ------------------------------------------------------------------------------
* Resistive inputs
* ------------------------------------------------------------------------------

* The input resistors end on the sources of common-gate devices, so the opamp
* sees a resistor to a steady node near 0.3 V and never a switched gate.

xrinp  inp    sp     vss    rppd w=1u l=77u b=0                 $ 20 kOhm, 50 nA per mV
xrinn  inn    sn     vss    rppd w=1u l=77u b=0                 $ 20 kOhm
xmsp   sp     q      dsp    vss  sg13_lv_nmos w=32u l=4u ng=8   $ 23 uA sink, 128 um2 for matching
xrsp   dsp    vss    vss    rppd w=3u l=42.5u b=0               $ 3.7 kOhm degeneration
xmsn   sn     q      dsn    vss  sg13_lv_nmos w=32u l=4u ng=8   $ 23 uA sink
xrsn   dsn    vss    vss    rppd w=3u l=42.5u b=0               $ 3.7 kOhm degeneration
xmcp   dp     vcg    sp     vss  sg13_lv_nmos w=6u l=2u ng=2    $ 8 uA, 1/gm near 7 kOhm
xmcn   dn     vcg    sn     vss  sg13_lv_nmos w=6u l=2u ng=2    $ 8 uA

* ------------------------------------------------------------------------------
* Dither current
* ------------------------------------------------------------------------------

* The current is steered into sp or sn, or into a dump held near them while
* the dither is off, so the source never turns off. The dump is an rppd fed by
* the fixed current, as the common-gate replica is, so it tracks the input
* nodes over corners.

xmpd   dd     pm     vdd    vdd  sg13_lv_pmos w=8.45u l=4u ng=2 $ I_d 10.8 uA, step I_d x 20 kOhm differential
xswp   dd     gdp    sp     vss  sg13_lv_nmos w=1u l=0.13u      $ into sp while dither is 1, favours outp
xswn   dd     gdn    sn     vss  sg13_lv_nmos w=1u l=0.13u      $ into sn
xswd   dd     gdd    ddump  vss  sg13_lv_nmos w=1u l=0.13u      $ to the dump
xrdd   ddump  vss    vss    rppd w=0.5u l=53u b=0               $ 27.8 kOhm, 60 kOhm x 5 uA / I_d

* The drivers turn on fast and off slowly, so a switch closes before the one
* it relieves opens and dd never floats up.

xdinv  ditherb dither    vdd       vss  sg13g2_inv_1
xdnp   ndp    dither    dither_en vdd  vss  sg13g2_nand2_1
xdnn   ndn    ditherb   dither_en vdd  vss  sg13g2_nand2_1

xpdp   gdp    ndp    vdd    vdd  sg13_lv_pmos w=1u l=0.13u      $ fast turn-on
xndp   gdp    ndp    vss    vss  sg13_lv_nmos w=0.3u l=0.5u     $ slow turn-off
xpdn   gdn    ndn    vdd    vdd  sg13_lv_pmos w=1u l=0.13u
xndn   gdn    ndn    vss    vss  sg13_lv_nmos w=0.3u l=0.5u
xpdd   gdd    dither_en vdd vdd  sg13_lv_pmos w=1u l=0.13u
xndd   gdd    dither_en vss vss  sg13_lv_nmos w=0.3u l=0.5u

* ------------------------------------------------------------------------------
* Integrating stage
* ------------------------------------------------------------------------------

* After the rising edge the two currents discharge dp and dn and integrate the
* difference (37 nA per mV with the common-gate 1/gm) for about 1.2 ns before
* the latch fires. The gain of this window, not a preamplifier, sets the
* offset, so the input is sampled across the window with no lag before the
* clock edge.

* Both nodes end near the input nodes, where the common-gate currents stop.
* Each opamp output then supplies 8 uA more until the clock falls, the same
* on both sides whatever the decision.

xmpp   dp     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u    $ precharge, carries 8 uA while clk is low
xmpn   dn     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

xckb   clkb   clk    vdd    vss  sg13g2_inv_1
xmt2   t2     clkb   vdd    vdd  sg13_lv_pmos w=2u l=0.13u      $ latch supply while clk is high
xmia   oa     dn     vss    vss  sg13_lv_nmos w=1.5u l=0.4u     $ holds oa low until dn falls
xmib   ob     dp     vss    vss  sg13_lv_nmos w=1.5u l=0.4u
xm3    oa     ob     vss    vss  sg13_lv_nmos w=1u l=0.2u       $ regeneration, sized for the fast corner
xm4    ob     oa     vss    vss  sg13_lv_nmos w=1u l=0.2u
xm5    oa     ob     t2     vdd  sg13_lv_pmos w=1u l=0.2u
xm6    ob     oa     t2     vdd  sg13_lv_pmos w=1u l=0.2u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* Equal inverters isolate the latch nodes from the SR latch, whose input
* capacitance depends on its state and would otherwise favour the last decision.

xisa   setb   oa     vdd    vss  sg13g2_inv_1
xisb   resetb ob     vdd    vss  sg13g2_inv_1
xsrp   outp   setb   outn   vdd  vss  sg13g2_nand2_1
xsrn   outn   resetb outp   vdd  vss  sg13g2_nand2_1

.ends comparator
