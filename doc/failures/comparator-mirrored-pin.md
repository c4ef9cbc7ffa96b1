# Input of the mirrored inverter fell off the grid

Once the narrow contacts were mended, LVS split ob in two: the input of xisb, the mirrored inverter of the SR latch, sat on a net of its own, and DRC reported one M2.a error (Metal2 width 0.2 um) at the same place.
The A pin of sg13g2_inv_1 is centred 0.4675 um from the cell edge, so in the mirrored cell the via and stub on it were centred between grid points.
The script snapped each edge to the 5 nm grid on its own, which left the stub 0.195 um wide and the via too small for a cut.
Every via and wire is now centred on the grid before its half width is added, and LVS then matched 70 devices and 10 ports.
