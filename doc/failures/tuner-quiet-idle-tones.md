# Tuner wandered at the -10% start with no input

In the logic bench around the real-number model (`make logic`, model seed 1, hand-written tt parameters), the case `settles_from_below_quiet` started at code 77 (f0 9.9% below 4 MHz) and ended at code 79 after 2^18 + 2^16 clocks, against a best code of 55.
Every block there held n_A + n_B of about 5e6, some 300 times the floor, so the dither stayed off, while n_A - n_B changed sign from group to group and M grew to 32.
With the code held at 76 to 81 and no input, the bitstream's ratio (n_A - n_B)/(n_A + n_B) over 48 blocks ranged from -0.72 to +0.19 without dither, where the notch's square law gives -0.57.
With the dither on it was -0.30 to -0.48 at every one of those codes.
The idle loop therefore runs in a busy pattern whose tones, not its shaped noise, set the two bins, and the floor test does not see it because the energy is high.
The same case passed when it ran from a fresh model state, so whether the loop falls into such a pattern depends on the state it starts from.
A fix would keep the dither on while the tuner is not settled, or test the spread of n_A - n_B across the blocks of a group as well as their total.
Neither is built, so the case stays in the bench as a listed miss.
