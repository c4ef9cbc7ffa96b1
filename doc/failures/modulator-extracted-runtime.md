# The modulator bench timed out on the extracted cells

With the core, DAC and clocking extracted, a run of the modulator bench at tt (`make bench BENCH=modulator CORNER=tt`) had not finished after the bench's limit of 40 minutes, against 10.6 minutes on the schematics.
The extraction splits each multi-finger MOS and adds about 2,500 capacitors to the core, and the AC search of the best code on the whole modulator took 35 s a sweep of 627 points.
The search sweeps now have 63 and 61 points, with each peak interpolated, and the transient uses KLU, which ran a 15-clock copy of the bench in 242 s against more than 450 s with the default solver.
The benches' limit is now 100 minutes, set from that measurement, and CI runs every configuration at once so that the modulator runs overlap the others.
