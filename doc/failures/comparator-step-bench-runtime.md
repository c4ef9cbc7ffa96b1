# Threshold ramps made the step bench too slow

The first dither_step deck swept the input in three slow ramps over 365 clocks (22.8 us) and read both thresholds from the decisions at 1 mV a clock.
At tt it had not finished the first temperature after 10 minutes.
The clocking's nine delay cells and three registers need about 470 time points a clock at reltol 1e-4, and 2 us of the deck took 143 s.
The deck now runs two interleaved binary searches, one on the edges with the retimed dither bit at 1 and one with it at 0, each in 8 steps over 160 mV of differential input.
ngspice halts before and after every edge, reads the input and the decision, and sets the input for the next edge 20 ns ahead of it.
With reltol eased to 1e-3, which took the same decisions as 1e-4 at tt, a run takes about 30 s.
