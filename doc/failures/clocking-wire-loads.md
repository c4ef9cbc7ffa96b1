# LVS refused the clocking schematic with its wire loads

The first sign-off run of the drawn clocking row passed DRC, but LVS stopped before any match because spice/clocking.spice still held its three estimated wire loads (xwck9, xwckn and xwhq, kit cparasitic), which LVS treats as ideal elements that can't be drawn.
They were taken out of the schematic, and the row then matched with the 20 kit cells and 16 ports.
The extracted netlist gives ck9 2.6 fF, ckn 7.1 fF and hq 8.5 fF against the 2, 4 and 3 fF that the loads had estimated, where each figure includes the kit cells' own capacitance on that net.
