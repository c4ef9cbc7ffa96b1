# Neighbouring band tracks drove the extracted core's Q below 150

The first drawing of the resonator core ran every net between the arrays and the lower row on its own metal3 track, 1 um apart, with v2p next to i1p.
trim on that extraction (`signoff run signoff/resonator.toml`) met the centre row at every point (0.23% at worst) but gave Q of -97 at slow and -40 C, -103 at slow and 85 C and -138 at tt, against -421 and -1427 on the schematic, so abs(Q) fell below the 150 of the resonator_q row.
The extracted netlist held 34.7 fF from v2p to i1p, 22.6 fF from i1n to i2p and 21 fF from v1p to v2n, all over runs of 300 to 500 um.
The current through 34.7 fF from v2p into i1p is in quadrature with, and opposite to, the current of R21 from v2n, so it shifts the phase of that feedback path by w R C = 0.0105 rad, which moves 1/Q by about 0.007.
The fix parts the tracks with grounded metal3 shields: the outputs of each integrator, then those of the other, then each pair of summing nodes, so that every track sees only its differential partner or a shield.
Every coupling between a summing node and an output, or between the two integrators, is now below 1 fF in the extraction.
