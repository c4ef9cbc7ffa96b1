# Tuner stopped where the loop fell into an fs/4 pattern

In the tuner testbench (`make test-tuner`), the case `settles_from_below` stopped at code 69 against a best code of 50, and `settles_from_above_quiet_input` never left its start code of 33.
In both, every block after the stop gave n_A = n_B = 0 exactly, although the stand-in loop still carried its tone in the first case.
The bitstream had fallen into a pattern of period four, whose energy after the fs/4 mixing is at DC only, and a Hann-windowed bin eight bins away from DC is exactly zero for it.
The dead band then holds, because both energies are zero, and the stand-in's noise of 1e-3 (units of R I_u / 2, at the comparator) is far too small to break the pattern.
The fix is pseudo-random dither into the loop whenever n_A + n_B falls below a floor, which needs a tuner output and an injection point in the analog top.
It is not built yet, so both cases stay in the testbench as listed misses (`tests/cases/tuner_misses.txt`) and the dither stands in `signoff/pending`.

The dither has since been built (datasheet, section 3.4), and both cases pass in `make test-tuner` with a threshold step of 0.76 of R I_u / 2 on the stand-in loop.
