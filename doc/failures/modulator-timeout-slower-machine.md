# The modulator runs timed out on a slower machine

The clean-clone run of `.ci/run` with an empty HOME at commit 5c019e9 (2026-12-23, 8 cores) failed: all five modulator runs on the merged extraction (tt, slow and fast in `signoff/ctbpsd.toml`, slow and fast in `signoff/reset_code.toml`) had not finished when the benches' limit of 35 minutes ran out, so the rows swing, tone and power and the goal of total power had no figure. Every other row passed, but for the three model rows that stand in the pending list.

Cause: the machine. Alone on it, `make bench BENCH=modulator CORNER=tt` took 23.8 minutes, against 12.5 on the machine where the limit was set, with the same 48,264 time points and the same figures (best code 52, headroom 345.02 mV, tone -6.569 dBFS, power 3.4267 mW). The trim runs took about 72 s each alone, as before, so the transient of the extracted modulator is what ran slower. Under CI's load of about 1.64 the slow run, 8% longer than tt on the first machine, comes to about 42 minutes, and the run at the reset code to about 37. ngspice ran the bench on one thread (one light-weight process in /proc, read twice in the first five minutes of the run at tt).

Fix: the benches `modulator` and `modulator_start` have a limit of 60 minutes, about 1.4 times the longest estimate. The circuits, decks and rows are unchanged. In the clean-clone run of `.ci/run` at commit 5a8f272 on the same machine the five runs took 41.4 to 43.5 minutes, with the figures of the earlier runs, and CI passed in 3106 s.
