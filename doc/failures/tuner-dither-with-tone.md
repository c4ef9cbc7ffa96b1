# Dither came back on after settling with the tone

The plan expects the dither to stay off once the code has settled with an input in the channel.
In the logic bench around the real-number model (hand-written tt parameters), the case `dither_off_once_settled_with_tone` counts the clocks of dither in the 2^16 clocks after the settling limit, with the -6 dBFS tone at 4.03125 MHz.
It passes at the bench's fixed model seed of 1, but with model seeds 2 and 3 it counted 489 and 4,432 clocks, that is one block below the floor and the four dithered blocks after it.
At the best code the tone can therefore hold the loop in a pattern that leaves almost no noise at f_A and f_B for a whole block.
Each such block costs about 1.6 dB of in-band noise for four blocks, which the SNDR rows of the model charge.
No fix is built. A floor that scales with the tone's own energy, or a longer run of quiet blocks before the dither starts, would avoid it.

Fix, in this issue's last session: the block energies of `make model-build` runs at the best code 52 with the generated typical parameters were read out (1024-clock blocks, tuner units): with the -6 dBFS tone the least of 128 blocks held 16.8k and the 5th percentile 24.7k, with no input the least 10.6k, while a locked pattern gives exactly 0. The floor was lowered from 2^14 to 2^10, which sits a factor of ten under the least busy block and far above a locked one. After it, `make logic` counts 0 failures at model seed 1 and the case above passes at seeds 1 to 7, the seeds that were run.
