# Summed fingers moved the centre of the merged extraction

The first pass of the MOS merge summed each set of parallel fingers into one device, with w, ng and the junction areas and perimeters added, which left 230 MOS of the core's 840, 42 of the DAC's 165 and 58 of the comparator's 81.
In a modulator run at tt on that netlist (`signoff sim` of the modulator bench on the extracted layout, 2026-12-23), headroom, tone and power agreed with Magic's own extraction (345.42 mV, -6.569 dBFS and 3.4265 mW against 344.21 mV, -6.569 dBFS and 3.4267 mW), but the AC search of the same run put the centre of code 52 at 4.00728 MHz against 4.00404 MHz, a shift of 0.08% that the centre row would have shown in its printed digits.
Cause: PSP does not treat ng fingers of one device like the same fingers apart. A 10 um pmos of two fingers (l = 0.3 um, gate at 0.6 V, drain at 0.6 V) gave the same drain current as two 5 um devices with the same junctions but 4.4% less gate-drain capacitance at 1 GHz.
Fix: the merge keeps each finger's w, l and junctions and gives the group m, which the kit's MOS pass to PSP as mult and use in their mismatch sigma. Three 5 um fingers apart, one of them reversed, and one device with m = 3 gave identical current and capacitance in the same test, and the AC centres of the modulator run agreed with Magic's extraction to every printed digit.
The core then keeps 291 MOS, because a finger at the end of a row has other junctions than the inner ones, the DAC 45 and the comparator 59.
