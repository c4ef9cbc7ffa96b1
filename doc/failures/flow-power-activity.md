# Power of the routed tuner from propagated activity was meaningless

OpenSTA's own activity propagation gave the sample counter and the dither LFSR no toggles at all, because it cannot follow a register's feedback, while it gave the idle energy registers a toggle on every clock.
A fixed rate on every register output instead set the answer (1.4 mW at 0.1 toggles a clock, 2.4 mW at 0.25).
The flow script now simulates the RTL in Icarus for eight blocks with a random bitstream at bit_in and counts each register's toggles in the VCD, which are set on the register outputs before OpenSTA carries them through the gates.
Yosys re-encoded the sequencer's state as a one-hot register with a third bit that the RTL does not have, so synthesis runs with -nofsm and the report stops if any register is missing from the VCD.
