# TopMetal1 strap to the Miller cap too thin at the plate corner

The TopMetal1 strap from the zero resistor's TopVia1 to the top plate of each Miller cap is 1.64 um wide, the TM1.a minimum.
It was first drawn at the height of the zero resistor's upper head, 0.75 um above the top edge of the plate, and DRC reported four TM1.a errors where the strap met the plate corner.
The zero resistors were moved 1 um down, so the strap now lies wholly within the height of the plate and merges with it along its full width.
DRC then passed.
