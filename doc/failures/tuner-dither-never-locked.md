# SNDR of 39 dB at typical and 85 C: the dither never turned off

The model bench at tt and 85 C measured 39.27 dB after tuning from the -10% start with the -6 dBFS tone, against 53.80 dB from the +10% start.
Cause: the dither stays on from enable until the tuner first raises `settled`, which takes two decisions in a row inside the dead band. The notch lay between codes 49 and 50, so the code hopped between them and `settled` never came: the dither was on for all 327,677 clocks of the run, record included.
Fix: the tuner also locks the dither off once the code has turned back four times since enable (`ReversalsToLock`), which a code hopping across the notch does within a few decisions. The logic bench's dither rule counts the turns from the code itself. The rerun at tt and 85 C gave 52.87 dB.
