model_dac: RZ and HRZ currents into the summing nodes for either decision
* ==============================================================================
* model_dac.cir  Feedback DAC currents, for the resonator model
* ==============================================================================

.include @HEADER@
.include @NETLIST@

.param positive = 1
.param rz_phase = 1

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vgnd   vss    0      0

ibd    vdd    ibd    10u
rbd    vdd    ibd    5Meg

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------

* The opamps hold i1p and i1n near V_x = vdd/6. Their closed-loop impedance
* is stood in for by 300 Ohm, and each ammeter reads the DAC current into
* that node.

vsump  sump   0      {vdd/6}
rsump  sump   np     300
vmp    i1p    np     0
vsumn  sumn   0      {vdd/6}
rsumn  sumn   nn     300
vmn    i1n    nn     0

* ------------------------------------------------------------------------------
* Logic pins, as clocking drives them
* ------------------------------------------------------------------------------

* In spice/clocking.spice d_rz buffers the comparator's outp and d_hrz the
* register that takes outp at the falling edge, so a positive decision sets
* d_rz and d_hrz high. en_rz is high in the first half period and en_hrz in
* the second.

vdrz   sdrz   0      {positive*vdd}
vdrzb  sdrzb  0      {(1 - positive)*vdd}
vdhz   sdhz   0      {positive*vdd}
vdhzb  sdhzb  0      {(1 - positive)*vdd}
venr   senr   0      {rz_phase*vdd}
venh   senh   0      {(1 - rz_phase)*vdd}
rdrz   sdrz   d_rz   1k
rdrzb  sdrzb  d_rzb  1k
rdhz   sdhz   d_hrz  1k
rdhzb  sdhzb  d_hrzb 1k
renr   senr   en_rz  1k
renh   senh   en_hrz 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdac   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz i1p    i1n    ibd    vdd    vss    dac

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Each figure is the current into i1p less that into i1n.

.control
set num_threads=1
set noaskquit

op
let dac_rz_positive_a = i(vmp) - i(vmn)
let common_rz_positive_a = i(vmp) + i(vmn)
set rz_positive = $&dac_rz_positive_a
set common_rz = $&common_rz_positive_a
destroy all

alterparam positive = 0
reset
op
let dac_rz_negative_a = i(vmp) - i(vmn)
set rz_negative = $&dac_rz_negative_a
destroy all

alterparam rz_phase = 0
reset
op
let dac_hrz_negative_a = i(vmp) - i(vmn)
set hrz_negative = $&dac_hrz_negative_a
destroy all

alterparam positive = 1
reset
op
let dac_hrz_positive_a = i(vmp) - i(vmn)
let common_hrz_positive_a = i(vmp) + i(vmn)
echo "info: common-mode current $common_rz A in the RZ phase, $&common_hrz_positive_a A in the HRZ phase"
echo "dac: $rz_positive $rz_negative $&dac_hrz_positive_a $hrz_negative"
.endc

.end
