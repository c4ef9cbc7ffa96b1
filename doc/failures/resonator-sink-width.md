# Integer division halved a sink finger

LVS of the drawn core reported xsk1p and xsk1n as W = 8 um against 10 um in the schematic, while every other MOS matched.
The script divided the total width by the finger count in Tcl's `expr`, and 10 / 4 between integers is 2, so the generator drew 2 um fingers.
The division now takes the width as a double, the fingers are 2.5 um, and LVS matches.
