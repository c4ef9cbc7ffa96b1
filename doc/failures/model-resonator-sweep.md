# The resonator AC runs found no -3 dB point at code 0, 85 C

The model bench at tt and 85 C stopped with "no centre and Q at code 0": the linear sweep of the transistor AC runs spanned +/-1.5% about the coarse peak, and at code 0 the Q of about -80 puts the -3 dB points 0.6% out, beyond the sweep once the coarse peak is 1% off.
Fix: the linear sweep spans +/-4% in 1000 steps, the same step as before. The rerun found all eight codes.
