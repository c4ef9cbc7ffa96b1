# Plate-to-plate coupling gave the array a 1.7 LSB step

The first drawn array ran every column's Metal3 track and every bit's Metal2 bus 0.3 um from its neighbours, and the columns of bits 5 and 6 faced each other across a bare 0.7 um gap.
An unselected group floats and follows out, so coupling from it to a selected plate adds capacitance that depends on the other bits.
The extracted netlist held 37 fF between plate5 and plate6, and a scratch run of bench/cap_array_range.sp at 16 codes (tt) found the step from code 31 to 32 at 44.9 fF against 17.2 fF, with every step on the schematic at 16.9 fF.
The column gaps were widened to 1.2 um and given grounded Metal5 and Metal3 shields, the buses were put between grounded Metal2 shields, and the tracks of the two middle columns were spread to 1.2 um with grounded Metal3 between them.
The coupling from plate6 to plate5 fell to 0.5 fF, and each of the ten single-code steps in the same scratch run now lies within 0.06 LSB of the mean step.
Widening the Metal5 shield alone changed nothing: the rest of the coupling was between the Metal3 tracks of neighbouring columns, 5.4 um apart, which only a shield on Metal3 cut.
