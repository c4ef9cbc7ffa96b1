# The tuner's first step from the -10% start went the wrong way

In the logic bench around the real-number model (generated typical parameters), `first_step_from_below` stepped the code up, away from the notch, at model seeds 1 to 6 of 7, far more often than the one-block error rate of about 22% that design review DR3 gives.
Cause: the bench starts each run from the model's state at the last run's code. The array then jumps by about 20 codes at enable, and the modulator's state rings at its new notch through the first block. At the -10% start that notch, near 3.6 MHz, lies next to f_A, so n_A swamps n_B and the first decision is up. Held at code 73 without the tuner, 37 of 40 blocks gave n_A < n_B, the right answer.
Fix: the first block after enable that is above the floor is dropped (register `primed`). With it, `make logic` counts 0 failures at seed 1. At seeds 2 and 3 of 2 to 7 the first step from +10% is still wrong, within the single-block error rate of DR3; the settling cases recover at every seed that was run.
