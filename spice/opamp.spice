* ==============================================================================
* opamp.spice  Two-stage Miller opamp with CMFB
* ==============================================================================

.subckt opamp inp inn outp outn ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xnbias    ibias   ibias   vss     vss     sg13_lv_nmos w=8u    l=2u   ng=4   $ 10 uA pin diode
xnmirror  pbias   ibias   vss     vss     sg13_lv_nmos w=14u   l=2u   ng=7   $ 7/4, 20 uA at its higher Vds
xpbias    pbias   pbias   vdd     vdd     sg13_lv_pmos w=10u   l=0.3u ng=2   $ 2 uA/um for every PMOS source

* cascode gate: a diode at the cascode density plus 0.2 V across an rppd
xpcasbias vcasn   pbias   vdd     vdd     sg13_lv_pmos w=5u    l=0.3u ng=1   $ 10 uA
xrcas     vcasn   casd    vss     rppd    w=0.5u l=39u b=0                   $ 20 kOhm, 0.2 V for the load Vds
xncasd    casd    casd    vss     vss     sg13_lv_nmos w=1.6u  l=0.2u ng=1   $ cascode density

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* The pair's bulk is at vdd. Its body effect lifts the tail by about 60 mV,
* which the pair needs as Vds for its output resistance (2 dB of gain). The
* tail still keeps 0.2 V above its saturation voltage at slow and -40 C.
xptail    tail    pbias   vdd     vdd     sg13_lv_pmos w=150u  l=0.3u ng=30  $ 300 uA
xpinp     stage1p inp     tail    vdd     sg13_lv_pmos w=150u  l=0.5u ng=30  $ gm/Id 14, 2.2 mS
xpinn     stage1n inn     tail    vdd     sg13_lv_pmos w=150u  l=0.5u ng=30
xncasp    stage1p vcasn   cascp   vss     sg13_lv_nmos w=24u   l=0.2u ng=6   $ gm/gds 10 over the load
xncasn    stage1n vcasn   cascn   vss     sg13_lv_nmos w=24u   l=0.2u ng=6
xnloadp   cascp   cmctl   vss     vss     sg13_lv_nmos w=24u   l=0.5u ng=8   $ 150 uA, set by the CMFB
xnloadn   cascn   cmctl   vss     vss     sg13_lv_nmos w=24u   l=0.5u ng=8

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xndrvp    outp    stage1p vss     vss     sg13_lv_nmos w=60u   l=0.4u ng=12  $ 4.5 mS, Vgs 0.38 V under the cascodes
xndrvn    outn    stage1n vss     vss     sg13_lv_nmos w=60u   l=0.4u ng=12
xploadp   outp    pbias   vdd     vdd     sg13_lv_pmos w=180u  l=0.3u ng=36  $ 400 uA
xploadn   outn    pbias   vdd     vdd     sg13_lv_pmos w=180u  l=0.3u ng=36

* Miller compensation
* Rz is well above 1/gm2, so its zero sits in the left half plane near the
* loop UGB and adds lead there. Above the zero the loop gain flattens near
* gm1 (Rz - 1/gm2), so at ff, -40 C with wcs resistors a larger Rz pushes
* the crossover out to the output pole.
xrzp      stage1p zp      vss     rppd    w=2u   l=5.25u b=0                 $ 715 Ohm, 60 deg at ff wcs -40 C and ss bcs 85 C
xrzn      stage1n zn      vss     rppd    w=2u   l=5.25u b=0
xccp      zp      outp    cap_cmim w=23.1u l=23.1u                           $ 0.8 pF, 250 MHz loop UGB
xccn      zn      outn    cap_cmim w=23.1u l=23.1u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* Resistors sense the output common mode and scale it by 0.3, so that the
* PMOS pair of the CMFB sits near ground as the input pair does. The caps
* keep the divider flat in frequency. The sense pair's gate and the cmsense
* wire add over 100 fF to the bottom, and the top caps cover it at bcs,
* where the cmim share is least. The opamp_loop testbench injects into net
* cmsense by name, so the layout must keep that label.
xrsensep  outp    cmsense vss     rppd    w=0.5u l=295u b=0                  $ 150 kOhm
xrsensen  outn    cmsense vss     rppd    w=0.5u l=295u b=0                  $ 150 kOhm
xrsenseg  cmsense vss     vss     rppd    w=0.5u l=63u  b=0                  $ 32.1 kOhm
xcsensep  outp    cmsense cap_cmim w=7u    l=7u                              $ 73 fF, flat divider with the gate at bcs
xcsensen  outn    cmsense cap_cmim w=7u    l=7u                              $ 73 fF
xcsenseg  cmsense vss     cap_cmim w=11.9u l=11.9u                           $ 215 fF

* reference 0.15 vdd, which is 0.3 vdd/2
xrreft    vdd     cmref   vss     rppd    w=0.5u l=200.6u b=0                $ 102 kOhm
xrrefb    cmref   vss     vss     rppd    w=0.5u l=35.2u  b=0                $ 18 kOhm

* The sense side of the pair feeds a diode that is a quarter of a stage 1
* load with its own cascode, so the loads copy it at their own Vds.
xpcmtail  cmtail  pbias   vdd     vdd     sg13_lv_pmos w=36.8u l=0.3u ng=8   $ 80 uA, a quarter of the tail
xpcmsense cmctl   cmsense cmtail  cmtail  sg13_lv_pmos w=20u   l=0.3u ng=4
xpcmref   cmdump  cmref   cmtail  cmtail  sg13_lv_pmos w=20u   l=0.3u ng=4
xncmcas   cmctl   vcasn   cmsrc   vss     sg13_lv_nmos w=6u    l=0.2u ng=2   $ replica of the load cascode
xncmctl   cmsrc   cmctl   vss     vss     sg13_lv_nmos w=6u    l=0.5u ng=2   $ two load fingers
xncmdcas  cmdump  vcasn   dumpsrc vss     sg13_lv_nmos w=6u    l=0.2u ng=2
xncmdump  dumpsrc cmdump  vss     vss     sg13_lv_nmos w=6u    l=0.5u ng=2

.ends opamp
