# The lead resistor's EXTBlock came out 200 times too large

Magic writes the rppd without EXTBlock (111/0), so the script gives it to the resistor cell as a MASKHINTS_EXTBLOCK property.
Written in internal units, the hint was read in microns, because the script runs with Magic's units set to microns, and the GDS held an EXTBlock about 100 um wide.
KLayout then reported 111 Rppd.c errors at the contacts of every device under it, and the FIXED_BBOX outline of the cell was wrong in the same way (an area of 4.2e8 um2).
Both properties are now given in microns.
