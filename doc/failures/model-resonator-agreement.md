# Model resonator missed the transistors' Q from block runs on a rebuilt core

The first parameter runs measured the opamps and the summing nodes in the resonator as the opamp loop bench rebuilds it (the opamp, cap_array and servo extractions wired by the schematic, with estimated wire loads), and took R from single rppd instances of the schematic sizes.
At tt, 27 C, the model's free ringing then missed the transistor AC of the drawn core by +0.6 % in f0 at every code and by 0.0016 to 0.0019 in 1/Q, against the limit of 0.002.

Three causes were found, each by comparing the model with an AC run of the same circuit.
The array's own load on the summing node was missing: the selected plates' parasitics and the switch junctions behind the lead rppd draw 0.19 pF at code 0 and 0.39 pF at code 64, which the series R and C of the transfer admittance leave out.
Against the rebuilt core this alone was 0.0024 in 1/Q, and the array run now takes both admittances of the two-port (Y11 + Y12 as a shunt capacitance at the summing node).
The drawn R12 and R21 are two rppd segments each, whose ends add 0.6 % to the schematic's single device, so the resistor run now reads every rppd of the resonator in the netlist under test and measures the drawn chains.
The drawn core's wiring adds capacitance at the summing nodes and loads the outputs more than the estimates (1.2 % more lag in the opamps' 1/A at 4 MHz), so the integrator run now measures inside the drawn core, with 0 V probes written into a copy of its netlist between each summing node and every resistor and array that meets it.

After the three fixes the model's f0 lies within 0.02 % of the transistors' at seven of eight codes (0.18 % at code 127), and 1/Q within 0.001, 0.0005 near the best code.
The opamps' gain is still taken at code 64 for every code, which leaves the residual growing towards code 127.
