* ==============================================================================
* dac.spice  RZ and HRZ current-steering feedback DACs
* ==============================================================================

.subckt dac d_rz d_rzb d_hrz d_hrzb en_rz en_hrz i1p i1n ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Every PMOS source finger is 2u/4u and carries 0.588 uA. The reference has 17
* fingers at 10 uA, HRZ 24 (14.12 uA) and RZ 58 (34.12 uA), and 58/24 is
* within 0.1% of 1 + sqrt(2).

xmb0   ibias  ibias  vss    vss  sg13_lv_nmos w=1u l=8u         $ 10 uA pin diode, strong inversion
xmb1   pref   ibias  vss    vss  sg13_lv_nmos w=1u l=8u         $ 10 uA into the reference
xmpr   pref   pref   vdd    vdd  sg13_lv_pmos w=34u l=4u ng=17  $ reference, 17 fingers

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

* Cascodes and dumps held near 0.2 V together keep the sources' drains steady
* (within 1 mV), so the current does not glitch when it is steered. The
* cascode gates sit at vss, which leaves the sources 0.47 V at slow.

xmsrz  crz    pref   vdd    vdd  sg13_lv_pmos w=116u l=4u ng=58   $ RZ 34.12 uA, 58 fingers
xmcrz  arz    vss    crz    vdd  sg13_lv_pmos w=32u l=0.5u ng=8   $ RZ cascode, low overdrive
xmshz  chz    pref   vdd    vdd  sg13_lv_pmos w=48u l=4u ng=24    $ HRZ 14.12 uA, 24 fingers
xmchz  ahz    vss    chz    vdd  sg13_lv_pmos w=13.2u l=0.5u ng=4 $ HRZ cascode, same density as RZ

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* The NMOS switches stop conducting once their output rises above about 0.35 V
* at slow and -40 C, so the DAC relies on the opamps holding the summing nodes
* near 0.2 V.

xswrzn arz    grzn   i1n    vss  sg13_lv_nmos w=2u l=0.13u      $ RZ to i1n, 50 mV at 34 uA
xswrzp arz    grzp   i1p    vss  sg13_lv_nmos w=2u l=0.13u      $ RZ to i1p
xswrzd arz    grzd   drz    vss  sg13_lv_nmos w=2u l=0.13u      $ RZ to dump
xswhzp ahz    ghzp   i1p    vss  sg13_lv_nmos w=1u l=0.13u      $ HRZ to i1p, same drop as RZ
xswhzn ahz    ghzn   i1n    vss  sg13_lv_nmos w=1u l=0.13u      $ HRZ to i1n
xswhzd ahz    ghzd   dhz    vss  sg13_lv_nmos w=1u l=0.13u      $ HRZ to dump

xrdrz  drz    vss    vss    rppd w=2u l=44u b=0                 $ 5.86 kOhm, RZ dump at 0.2 V
xrdhz  dhz    vss    vss    rppd w=1u l=53u b=0                 $ 14.1 kOhm, HRZ dump at 0.2 V

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* The drivers turn on fast and off slowly, so a switch closes before the one
* it relieves opens. This stretches both pulses by about 0.2 ns alike and
* keeps node arz or ahz from floating up while the current changes path.

xnrzn  nrzn   en_rz  d_rz   vdd  vss  sg13g2_nand2_1
xnrzp  nrzp   en_rz  d_rzb  vdd  vss  sg13g2_nand2_1
xnhzp  nhzp   en_hrz d_hrz  vdd  vss  sg13g2_nand2_1
xnhzn  nhzn   en_hrz d_hrzb vdd  vss  sg13g2_nand2_1

xpdrzn grzn   nrzn   vdd    vdd  sg13_lv_pmos w=1u l=0.13u      $ fast turn-on
xndrzn grzn   nrzn   vss    vss  sg13_lv_nmos w=0.3u l=0.5u     $ slow turn-off
xpdrzp grzp   nrzp   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
xndrzp grzp   nrzp   vss    vss  sg13_lv_nmos w=0.3u l=0.5u
xpdrzd grzd   en_rz  vdd    vdd  sg13_lv_pmos w=1u l=0.13u
xndrzd grzd   en_rz  vss    vss  sg13_lv_nmos w=0.3u l=0.5u

xpdhzp ghzp   nhzp   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
xndhzp ghzp   nhzp   vss    vss  sg13_lv_nmos w=0.3u l=0.5u
xpdhzn ghzn   nhzn   vdd    vdd  sg13_lv_pmos w=1u l=0.13u
xndhzn ghzn   nhzn   vss    vss  sg13_lv_nmos w=0.3u l=0.5u
xpdhzd ghzd   en_hrz vdd    vdd  sg13_lv_pmos w=1u l=0.13u
xndhzd ghzd   en_hrz vss    vss  sg13_lv_nmos w=0.3u l=0.5u

.ends dac
