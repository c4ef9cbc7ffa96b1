# Driver inverter metal1 notches

The first drawn DAC failed DRC with twelve M1.b errors (metal1 space or notch 0.18 um), two in each of the six driver inverters.
The input spur began 0.095 um above the metal1 of the NMOS gate contact, which is 0.46 um wide at l = 0.5 um, so a notch opened on both sides of the gate joiner.
The spur now starts at the bottom of that contact and covers it.
The next run still had six errors at the output, where the drain joiner kept 0.045 um from the PMOS drain strip above the short link between them.
The link now spans the strip's whole height, and the cell passed DRC.
