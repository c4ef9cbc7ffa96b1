model_resistors: resonator resistors as drawn, at their operating voltages
* ==============================================================================
* model_resistors.cir  Resonator resistors, for the resonator model
* ==============================================================================

.include @HEADER@
.include @RESISTORS@

* ------------------------------------------------------------------------------
* Resistor network of the resonator
* ------------------------------------------------------------------------------

* core_resistors holds every rppd of the resonator in the netlist under test,
* as drawn (segments and all), written out by bench/model_params.tcl. The far
* ends (input and outputs) sit at vdd/2 and the summing nodes at V_x = vdd/6,
* each through its own source. One far end at a time carries 1 V of AC, and
* the ammeter at the summing node that it feeds reads the current.

xnet   inp inn v1p v1n v2p v2n i1p i1n i2p i2n vss core_resistors
vgnd   vss    0      0

vinp   sinp   0      dc {vdd/2} ac 0
vinn   sinn   0      dc {vdd/2} ac 0
vv1p   sv1p   0      dc {vdd/2} ac 0
vv1n   sv1n   0      dc {vdd/2} ac 0
vv2p   sv2p   0      dc {vdd/2} ac 0
vv2n   sv2n   0      dc {vdd/2} ac 0
rinp   sinp   inp    10
rinn   sinn   inn    10
rv1p   sv1p   v1p    10
rv1n   sv1n   v1n    10
rv2p   sv2p   v2p    10
rv2n   sv2n   v2n    10

vx     sx     0      {vdd/6}
vm1p   i1p    sx     0
vm1n   i1n    sx     0
vm2p   i2p    sx     0
vm2n   i2n    sx     0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Each line holds the far end, its voltage and the current at the summing
* node that it feeds, at 1 kHz.

.control
set num_threads=1
set noaskquit

alter vinp acmag = 1
ac lin 5 1e3 2e3
let voltage = real(v(inp)[0])
let current = real(i(vm1p)[0])
echo "resistor: inp $&voltage $&current"
destroy all
alter vinp acmag = 0

alter vinn acmag = 1
ac lin 5 1e3 2e3
let voltage = real(v(inn)[0])
let current = real(i(vm1n)[0])
echo "resistor: inn $&voltage $&current"
destroy all
alter vinn acmag = 0

alter vv1p acmag = 1
ac lin 5 1e3 2e3
let voltage = real(v(v1p)[0])
let current = real(i(vm2p)[0])
echo "resistor: v1p $&voltage $&current"
destroy all
alter vv1p acmag = 0

alter vv1n acmag = 1
ac lin 5 1e3 2e3
let voltage = real(v(v1n)[0])
let current = real(i(vm2n)[0])
echo "resistor: v1n $&voltage $&current"
destroy all
alter vv1n acmag = 0

alter vv2p acmag = 1
ac lin 5 1e3 2e3
let voltage = real(v(v2p)[0])
let current = real(i(vm1n)[0])
echo "resistor: v2p $&voltage $&current"
destroy all
alter vv2p acmag = 0

alter vv2n acmag = 1
ac lin 5 1e3 2e3
let voltage = real(v(v2n)[0])
let current = real(i(vm1p)[0])
echo "resistor: v2n $&voltage $&current"
destroy all
alter vv2n acmag = 0
.endc

.end
