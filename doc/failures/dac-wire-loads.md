# LVS refused the schematic with its wire loads

The first LVS run of the drawn DAC stopped before any match, because the schematic still held the two estimated wire loads (xwarz and xwahz, kit cparasitic on arz and ahz), which LVS treats as ideal elements that can't be drawn.
They were taken out of spice/dac.spice before the first match, and the drawn cell then matched with 43 devices and 11 ports.
The extracted netlist gives arz 9.0 fF and ahz 5.4 fF against the 3 fF that each load had estimated.
