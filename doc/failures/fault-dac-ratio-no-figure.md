# The wrong DAC ratio stops the model bench instead of moving its SNDR

The planted fault that swaps the RZ and HRZ weights of the DAC is aimed at the row sndr, which misses without the fault, so the sign-off cannot judge it. Aimed at the row sndr_mismatch, which holds (48.73 dB the worst of the four samples), in the clean-clone run of `.ci/run` on 2026-12-23 it was still not counted as caught.
Cause: under the fault the model bench's delay run measures the RZ level (14.1 uA at tt) below the HRZ level (34.3 uA) and stops, by its own check of the pulse levels, so every run of the row gives no value. The sign-off counts a fault as caught only when a row goes from a pass to a measured fail.
Fix, not made yet: let the model take the swapped levels as measured and print its SNDR, with the level check moved to a figure of its own. The fault stays aimed at sndr and stands in signoff/pending until then.
