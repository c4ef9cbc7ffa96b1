# Gate stubs too close to the contact strips on metal1

The first drawn servo failed DRC with four M1.b errors (metal1 space 0.18 um), at the three gate stubs of the input row and at the pbias stub of the supply row.
Each stub was a 0.3 um wire centred on the generator's 0.16 um gate bar, so it reached 0.07 um past the bar towards the diffusion.
All four stood over a contact strip (the drains of senp and senn, the inner source of refa and the outer source of the supply row), which left 0.14 um of space.
The stubs now start at the middle of the bar and run away from the diffusion, which keeps the bar's own 0.21 um to the strips.
DRC then passed on metal1.
