# Contact vias of the narrow devices crowded their gate pads

The first drawn comparator failed DRC with six M1.d errors (Metal1 area 0.09 um2), twelve M1.b errors (Metal1 space 0.18 um) and twelve M2.b errors (Metal2 space 0.21 um).
All of them sat at the devices under 1 um wide: the 0.3 um pull-downs of the dither switch drivers, the 0.5 um precharge devices and the 0.5 um replica switch.
At these widths the kit's MOS generator still puts a via1 on every source and drain contact, and its Metal2 pad reaches past the diffusion to within 0.19 um of the gate pad, while the Metal1 of a 0.3 um contact stays under the minimum area.
These devices are now drawn without the generator's contact vias (viasrc 0, viadrn 0) and with the gate contact 0.3 um from the channel.
Each of their contacts leaves on a Metal1 strip under the diffusion to a via1 of its own, and the tap strips moved from 0.7 to 0.9 um under the rows to stay clear of those vias.
DRC then passed.
