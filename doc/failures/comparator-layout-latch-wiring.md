# Long latch wiring slowed the comparator and gave it an offset

The first comparator that passed DRC and LVS ran every multi-row net on a metal4 spine at the left edge of the cell.
Its extraction loaded oa and ob with 93 and 99 fF and dp and dn with 40 fF, against the schematic's wire estimates of 2 fF.
With the spines moved next to their terminals, dp carried 18.2 fF and dn 14.7 fF, and the extracted dither_step deck found both thresholds shifted by -26 mV of differential input (tt), so the smaller step fell to 93.9 mV against the 95 mV floor.
At the integrating nodes a mismatch of 0.07 fF already moves the threshold by about 1 mV, because the integration window, not a preamplifier, sets the gain.
Grounded shield tracks around every matched pair and guard spines between the pair spines brought dp and dn within 0.5 fF, but raised each to 31 fF, and the decision at 1 mV from the threshold then took 3.2 to 4.3 ns (scratch runs, slow and fast).
The common-gate pair and the latch pull-downs now share one row, with the latch PMOS and the SR latch gates in the rows above, all on one axis.
The pairs' tracks lie in mirrored order between two shields, each pair's stubs, tracks and spines are given equal lengths, and the common-gate drains face each other across the unit gaps.
The extracted dp and dn carry 14.1 and 14.0 fF, oa and ob 17.2 and 17.3 fF, and the threshold with the dither off sits at -1.9 to -2.1 mV of differential input at the three corners.
The decision at 1 mV from that threshold still takes 2.05 ns at fast and -40 C and 2.6 ns at slow and 85 C (scratch runs on the extracted netlist), against 1.2 to 1.4 ns on the schematic, so the wiring of the latch core stays the first thing to shorten.

The latch core is now drawn as one mirrored block with its own short wiring (see comparator-latch-core-block.md).
Its extraction puts 2.4 fF on dp and dn and 6.3 fF on oa and ob, the threshold with the dither off lands within one step of the dither_step search (0 or -0.31 mV) at every corner, and the output follows the clock edge by 1.33 ns at fast and -40 C and 1.68 ns at slow and 85 C (scratch runs on the extracted netlist).
