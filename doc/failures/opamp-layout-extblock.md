# EXTBlock gaps between stacked resistor cells

Magic writes rppd without EXTBlock (111/0), so each resistor cell of the opamp carries it as a mask hint over its bodies and heads.
The first hint reached 0.2 um past the outer segments, as SalBlock does, and DRC then found three EXTB.b errors (EXTBlock space 0.31 um) in the resistor bank, where the cells of rsenseg, rrefb, rreft and rcas are stacked at the 0.98 um segment pitch.
Two neighbouring hints were only 0.08 um apart.
The hint now reaches half the pitch (0.49 um from the segment centre) across the segments, so the hints of stacked cells meet and merge into one block.
DRC then passed.
