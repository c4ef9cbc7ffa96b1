# Quiet input froze the tuner once M grew past the dither hold

The first cut of the dither voided the whole group of M blocks whenever one of its blocks fell below the floor, and held the dither on for four blocks.
In `make test-tuner`, the case `settles_from_above_quiet_input` then ended at code 48 against a best code of 50 after 2^18 clocks.
With no input, the loop locks again as soon as the dither stops, so every fifth block is below the floor.
Once a reversal had raised M to 8, every group held such a block, no group could decide, and the code stayed two steps off.
The fix leaves a block below the floor out of its group instead: its energies are taken back out of the sums and it does not count towards M, while the dither restarts.
A group then decides after M blocks above the floor, dithered or not, and every quiet-input case settles on the best code or next to it.
