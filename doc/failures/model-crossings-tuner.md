# The model missed the tuning and SNDR rows at two crossings

`make model-crossings` (2026-12-23, model view, parameters from block runs of the extracted cells at each crossing, with the mended opamp) ran the model bench at the four crossings of the ranges, at -40 and 85 C.
At fast_low_vdd and 85 C a start did not settle within 2^18 clocks and the code ended 2 steps from the best code 91; at fast_wcs and 85 C the SNDR after tuning was 45.68 dB against 46.
The agreement with the transistors, the model's Q and its excess phase held at every crossing.

Cause: the same running tuner as at the lock's corners, which settles late where a code is a small step and moves the code, or dithers, inside the SNDR record (design note "SNDR after tuning fell below 46 dB where the code moved during the record").
Fix: none yet at the crossings. The tuner with separate acquisition and tracking modes is the planned mend; until then both cases stand in the pending list with their figures.
