# notch_tuner synthesizes to nearly twice its cell budget

The plan gives notch_tuner 3,000 cells or fewer. Yosys maps it to 5,645 cells (348 flip-flops) on ihp-sg13g2, and the routed block holds 6,046 with its clock tree, hold and repair buffers.
With the flow's default Kogge-Stone adders it was 6,357, so the flow now uses Yosys's Brent-Kung adders.
Counted by the registers that each gate feeds, the four window accumulators take about 2,300 cells, of which the cosine tables take about 670 (one quarter-wave lookup alone is 240 cells, and the window, cosine and sine terms use several).
The 48-bit energy sum and difference, with the subtraction of a quiet block and the dead-band comparison, take about 1,600, the serial squarer about 600, the quiet-block floor about 240, and the sequencer and step decision about 900.
The RTL is unchanged so far, so the miss stands. The larger block also sets the flow's run time, most of which is detailed routing.
