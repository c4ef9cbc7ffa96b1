# The 0.15 um switch broke the Metal1 space

KLayout found three M1.b errors at xsw0, the 0.15 um switch of bit 0.
With a gate contact on one side, the kit's Magic generator places the contact's Metal1 0.145 um from the source and drain contacts of a finger this narrow.
The cell is drawn with gate_to_polycont raised from 0.22 to 0.30 um, which gives 0.215 um, and the device size is unchanged.
The source stub of the single-finger switches also left a 0.175 um notch under its via pad, so the stub was made as tall as the pad.
