dac_ratio: RZ and HRZ currents into i1p and their ratio against 1 + sqrt(2)
* ==============================================================================
* dac_ratio.sp  RZ to HRZ current ratio of the feedback DAC
* ==============================================================================

.param rz_on = 1
.param hrz_on = 0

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

* The opamps' loops hold i1p and i1n near 0.2 V. Their closed-loop impedance
* is stood in for by 300 Ohm, and each source's current is read as the DAC
* current into that node.

vsump  sump   0      0.2
rsump  sump   i1p    300
vsumn  sumn   0      0.2
rsumn  sumn   i1n    300

* ------------------------------------------------------------------------------
* Logic pins
* ------------------------------------------------------------------------------

* Either pulse is steered into i1p: d_rzb high for RZ and d_hrz high for HRZ.
* Only one enable is held high at a time, so the other current is dumped.

venr   senr   0      {rz_on*vdd}
venh   senh   0      {hrz_on*vdd}
vhigh  shigh  0      {vdd}
vlow   slow   0      0
renr   senr   en_rz  1k
renh   senh   en_hrz 1k
rdrz   slow   d_rz   1k
rdrzb  shigh  d_rzb  1k
rdhz   shigh  d_hrz  1k
rdhzb  slow   d_hrzb 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdac   d_rz   d_rzb  d_hrz  d_hrzb en_rz  en_hrz i1p    i1n    ibd    vdd    vss    dac

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
* Each op starts a new plot, so the first one's name is kept.
op
let irz = i(vsump)
let irz_off = i(vsumn)
set rz_plot = $curplot

alterparam rz_on = 0
alterparam hrz_on = 1
reset
op
let ihrz = i(vsump)
let ihrz_off = i(vsumn)
let irz = {$rz_plot}.irz
let irz_off = {$rz_plot}.irz_off

let rz_ua = irz*1e6
let hrz_ua = ihrz*1e6
let ratio = irz/ihrz
let ratio_error_pct = 100*abs(ratio/(1 + sqrt(2)) - 1)

echo "info: RZ over HRZ $&ratio (target 2.41421)"
echo "info: leakage into i1n $&irz_off A with RZ on, $&ihrz_off A with HRZ on"
print rz_ua hrz_ua ratio_error_pct
.endc

.end
