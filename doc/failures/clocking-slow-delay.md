# Enable delay too long at the slow corner on the extracted row

The first full sign-off run of the drawn clocking row (signoff run signoff/clocking.toml) passed DRC and LVS, but enable_delay read 4.87 ns at the slow corner and 85 C against the 4.5 ns limit.
The schematic gives 4.50 ns at the same point (signoff sim --schematic, build/sim/clocking-sch-slow), so it met the limit by 2 ps only.
The extracted row is 5 to 8% slower than the schematic at every point, because the kit's standard-cell models carry no capacitance of their own wiring and the extraction does (about 1.4 fF on each inner node of every delay cell).
The script's own metal2 and metal3 between abutted cells adds little to this, since the chain's links are about 1 um long.
Scratch copies of the schematic (build/work/clocking, simulated on the schematic only) put the slow and 85 C point at 3.83 ns and the fast and -40 C point at 1.72 ns when xdl7 and xdl8 are sg13g2_dlygate4sd1_1 as well as xdl9.
With the same 8% for the layout, that is about 4.15 ns and 1.81 ns, inside both limits.
The exchange belongs to spice/clocking.spice and was not made, so the row is still unmet.
The layout script takes each instance's kit cell from the schematic, so the exchange needs no edit of the script.

The chain was then changed to six sdly3 and three sdly1 cells (xdl7 and xdl8 are now sg13g2_dlygate4sd1_1), and `signoff run signoff/clocking.toml` on the extraction gives 1.82 ns at fast and -40 C and 4.18 ns at slow and 85 C, inside the row's 1.6 to 4.5 ns.
