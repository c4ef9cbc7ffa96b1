* ==============================================================================
* resonator.spice  Two-integrator active-RC resonator with bias servo
* ==============================================================================

.include servo.spice

.subckt resonator inp inn i1p i1n v1p v1n v2p v2n
+ code6 code5 code4 code3 code2 code1 code0 ibias vdd vss

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------

xrinp  inp  i1p  vss  rppd w=1u l=152.7u b=0  $ 39.3 kOhm input
xrinn  inn  i1n  vss  rppd w=1u l=152.7u b=0  $ 39.3 kOhm input
xamp1  i1p  i1n  v1p  v1n  ibamp1  vdd  vss  opamp
xarr1p i1p  v1n  code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array
xarr1n i1n  v1p  code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array

* ------------------------------------------------------------------------------
* Integrator 2
* ------------------------------------------------------------------------------

xr12p  v1p  i2p  vss  rppd w=1u l=46.45u b=0  $ 12 kOhm
xr12n  v1n  i2n  vss  rppd w=1u l=46.45u b=0  $ 12 kOhm
xamp2  i2p  i2n  v2p  v2n  ibamp2  vdd  vss  opamp
xarr2p i2p  v2n  code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array
xarr2n i2n  v2p  code6 code5 code4 code3 code2 code1 code0 vdd vss cap_array

* ------------------------------------------------------------------------------
* Resonator feedback
* ------------------------------------------------------------------------------

xr21p  v2p  i1n  vss  rppd w=1u l=46.45u b=0  $ 12 kOhm
xr21n  v2n  i1p  vss  rppd w=1u l=46.45u b=0  $ 12 kOhm

* ------------------------------------------------------------------------------
* Summing-node sinks
* ------------------------------------------------------------------------------

xsk1p  i1p  ctrl1  vss  vss  sg13_lv_nmos w=10u l=1u ng=4  $ 55 uA at 0.44 V, 3x at 0.60 V
xsk1n  i1n  ctrl1  vss  vss  sg13_lv_nmos w=10u l=1u ng=4  $ 55 uA at 0.44 V, 3x at 0.60 V
xsk2p  i2p  ctrl2  vss  vss  sg13_lv_nmos w=6u  l=1u ng=2  $ 33 uA, same density as integrator 1
xsk2n  i2n  ctrl2  vss  vss  sg13_lv_nmos w=6u  l=1u ng=2  $ 33 uA, same density as integrator 1

* ------------------------------------------------------------------------------
* Servo amplifiers and reference
* ------------------------------------------------------------------------------

* The 0.2 V reference is a fixed share of vdd, so it falls to 0.18 V at the
* low supply and leaves the opamp input pairs more headroom there.

xsrv1  i1p  i1n  ref  ctrl1  pbias  vdd  vss  servo
xsrv2  i2p  i2n  ref  ctrl2  pbias  vdd  vss  servo
xref1  vdd    ref5   vss  rppd w=0.5u l=39.1u b=0  $ 20 kOhm unit, six units
xref2  ref5   ref4   vss  rppd w=0.5u l=39.1u b=0  $ 20 kOhm unit
xref3  ref4   ref3   vss  rppd w=0.5u l=39.1u b=0  $ 20 kOhm unit
xref4  ref3   ref2   vss  rppd w=0.5u l=39.1u b=0  $ 20 kOhm unit
xref5  ref2   ref    vss  rppd w=0.5u l=39.1u b=0  $ 20 kOhm unit
xref6  ref    vss    vss  rppd w=0.5u l=39.1u b=0  $ 20 kOhm unit, vdd/6
xcref  ref    vss    cap_cmim w=25.8u l=25.8u      $ 1 pF, 9 MHz filter on vdd noise

* ------------------------------------------------------------------------------
* Bias distribution
* ------------------------------------------------------------------------------

xbin   ibias  ibias  vss  vss  sg13_lv_nmos w=4u l=2u ng=2   $ 10 uA input diode
xbmir  pbias  ibias  vss  vss  sg13_lv_nmos w=4u l=2u ng=2   $ 1:1 into the p diode
xbdio  pbias  pbias  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA, four 2.5 uA fingers
xbam1  ibamp1 pbias  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA into opamp 1
xbam2  ibamp2 pbias  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=4   $ 10 uA into opamp 2

.ends resonator
