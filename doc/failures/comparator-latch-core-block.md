# Latch core redrawn as one mirrored block

The latch core is now one block mirrored about the axis, with the dp half on the left and the dn half on the right.
dp, dn, oa and ob run only inside it, on short metal2 tracks between the NMOS and PMOS rows and on metal3 verticals in the gaps between devices, and the isolating inverters and the SR latch gates sit mirrored in one row just above.
The first attempts at this block failed in these ways.

An m2 tie of the p-tap at 9.0 um from the axis overlapped the outer source stub of xmcn at 8.85 um, and LVS found sp and sn shorted to vss.
The tie moved to 9.3 um.

The isolating inverters feed a band from above, while the shared stub helper extends a pair's stub toward the partner's track as if every stub came from below.
The setb and resetb stubs therefore stopped at the partner's track, and LVS left both nets open.
Stubs of the block now cover both their own and the partner's track.

KLayout found M2.d (metal2 area) at the gate pads of xm3, xm4, xmia, xmib and at the via stacks of the precharge drains and inverter inputs, an M2.b notch between the clkb stub and the gate bar of xmt2, and M3.b notches between the via2 and via3 pads on the xm5 and xm6 drains.
The pads were enlarged to 0.26 by 0.56 um, the gate bar was filled out and the metal3 between the vias was widened to 0.3 um.
Later the metal4 jog to the input of xisb, whose pin lies off the 5 nm grid, left slivers under 0.2 um (M4.a), and the jog is now one 0.6 by 0.4 um pad.

With oa on the lower track and ob on the upper one over the whole block, ob lay next to the PMOS row and the threshold with the dither off sat at 0 to -0.62 mV.
The tracks now cross at the axis, so that each net has 2.55 um of its 5.7 um of metal2 next to the PMOS row, and the extracted oa and ob agree within 0.02 fF.

When the SR latch gates first moved into the inverter row, their pins sat over the clk stubs of the precharge devices and LVS shorted clk to outp and outn.
The gates now sit back to back on the axis, inside the inverters.
Before that move, setb and resetb carried 14 and 17 fF to the SR latch in the logic row, and the output followed the latch nodes by 0.5 ns at slow and 85 C.
