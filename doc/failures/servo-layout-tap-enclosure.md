# The vdd well tap reached too near the well's ends

The same first DRC run found two NW.e errors (NWell enclosure of an NWell tie, 0.24 um) at both ends of the n tap under the vdd rail.
The tap's Activ is its contact area grown by 0.07 um, so a tap drawn 0.3 um inside the well edge ended 0.23 um from it.
The tap was shortened by 0.1 um at each end, which leaves 0.33 um, as the tail well's tap already had.
DRC then passed.
