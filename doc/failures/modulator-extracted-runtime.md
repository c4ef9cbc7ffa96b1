# The modulator bench timed out on the extracted cells

With the core, DAC and clocking extracted, a run of the modulator bench at tt (`make bench BENCH=modulator CORNER=tt`) had not finished after the bench's limit of 40 minutes, against 10.6 minutes on the schematics.
The extraction splits each multi-finger MOS and adds about 2,500 capacitors to the core, and the AC search of the best code on the whole modulator took 35 s a sweep of 627 points.
The search sweeps now have 63 and 61 points, with each peak interpolated, and the transient uses KLU, which ran a 15-clock copy of the bench in 242 s against more than 450 s with the default solver.
The benches' limit is now 100 minutes, set from that measurement, and CI runs every configuration at once so that the modulator runs overlap the others.

## Parallel MOS merged

The modulator runs still set the wall time of CI, where one took about 45 minutes. Most of the transient is PSP evaluation, so the count of MOS decides it, and Magic's extraction gives one device a finger: every unit of the core's four arrays has its own switch, and every source finger of the DAC is a device of its own.
The resonator, DAC and comparator are now simulated from `make extracted` (part of `make all`), which merges the parallel MOS of each cell's capacitance-only Magic extraction into one device with m set to the count of its fingers. Every cmim unit stays its own instance, so that the mismatch samples still draw one value a unit. A merged device draws one mismatch value for its fingers, whose sigma the kit scales by 1/sqrt(m). The first cut summed the fingers into w and ng instead, which moved the centre (design note "Summed fingers moved the centre of the merged extraction").

The MOS counts of the extracted netlists are given below.

| netlist | Magic's extraction | merged |
|---|---|---|
| resonator | 840 | 291 |
| dac | 165 | 45 |
| comparator | 81 | 59 |
| every cell of the modulator bench | 1,338 | 647 |

The figures below come from `signoff sim` runs at tt on 2026-12-23, two at a time, both sides on the same drawing and schematics (extracted layout, capacitance only). The AC centres of the modulator's code search agreed in every printed digit, and the transients differ only by the time steps of the other matrix (48,170 against 48,269 points).

| figure | Magic's extraction | merged |
|---|---|---|
| modulator best code | 52 | 52 |
| modulator headroom_mv | 344.21 | 345.09 |
| modulator tone_dbfs | -6.569 | -6.569 |
| modulator power_mw | 3.4267 | 3.4267 |
| trim centre_error_pct, -40 and 85 C | 0.22215, 0.22696 | 0.22215, 0.22696 |
| trim q_abs, -40 and 85 C | 475.25, 467.72 | 475.25, 467.72 |
| loop_delay delay_ns, -40 and 85 C | 2.46, 2.9367 | 2.4607, 2.9383 |
| modulator run | 25.9 min | 12.2 min |
| trim run, both temperatures | 2.7 min | 1.2 min |
| loop_delay run, both temperatures | 2.9 min | 1.6 min |

The mismatch samples draw other values, because the count and order of the devices changed. Over the 8 samples of the centre_mismatch row at tt the centre error ran from 0.018% to 0.187% (sigma 0.060) on Magic's extraction and from 0.045% to 0.187% (sigma 0.051) on the merged one, and abs(Q) from 278 to 411 against 311 to 470 (`signoff sim` of trim with 8 samples, same day).

Alone on this machine, with none of the runs above beside it, the merged modulator run took 12.5 minutes at tt and 13.5 minutes at slow (`make bench BENCH=modulator`, same day). At fast it took 12.7 minutes and the run at the reset code (modulator_start) 11.8 minutes at slow, each partly beside the other. The benches' limit is now 35 minutes, against about 22 for the slowest run under CI's load of about 1.64.
The merged netlists are built by make and not by the sign-off, so a cell redrawn with `make layout` must be extracted again with `make extracted` before a bench runs on it.
