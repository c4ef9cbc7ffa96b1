# Vias left out of the first scratch layout

The first scratch cell drawn before the opamp extracted with every net open.
The kit's via procedures (sg13g2::via1_draw and the others) read the box in internal units and refuse a via under 0.2 um, but the kit's magicrc sets the units to microns, so each 0.2 um via was read as 1 nm and skipped with only a message in the log.
The opamp script therefore switches to internal units around every call of a via procedure.
The opamp's own extraction then joined every net and matched the schematic.
