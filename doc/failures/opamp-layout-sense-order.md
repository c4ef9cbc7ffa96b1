# Sense resistor ends swapped, outputs shorted

The first layout that passed DRC failed LVS with the ports outp and outn shorted.
Each sense resistor is ten series segments, with the output at the segment farthest from the core and cmsense at the nearest, and the metal5 line that joins both cmsense ends runs across the core at the height of the upper heads.
The segment positions were listed from the wrong end, so the output strap to the Miller cap sat on the inner segment, where the cmsense line ended.
The line then joined outp to outn through both straps.
With the segment list taken from the outer end, LVS found the two remaining size errors of the same cut (the drivers and the CMFB pair had been drawn with twice their fingers) and then matched.
