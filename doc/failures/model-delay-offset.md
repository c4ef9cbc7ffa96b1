# A mismatch sample of the model tuned nowhere: the pulse edges were measured on wrong decisions

The model bench with four mismatch samples at tt (signoff sim, 2026-12-22) gave sample 1 an SNDR of 17.6 dB with the tone at +1.8 dBFS, and no start settled.
Cause: its parameter file held an RZ pulse start of 18.5 ns against 2.5 ns at nominal. The delay run drove the comparator with 1 mV of overdrive about 0 V, and the sample's comparator threshold was -4.5 mV, so the decisions were not the +1, -1, +1, +1 that the edge measurements expect: the RZ level after the second edge read 3e-14 A in place of 34 uA, and the run still printed edges.
First fix, which did not work: the delay run overdrove the comparator's threshold, as measured by the comparator run, by 1 mV. The rerun of sample 1 gave the same 18.5 ns, so the threshold of the comparator run is not the offset that the delay run's input meets; that was not traced further.
Fix: the delay run drives 25 mV of overdrive, above the sampled offsets (4.5 and 7.3 mV in two samples) and below the hundreds of mV of most decisions in the loop, and the parameter runs now check that all five pulse levels are there (each within a factor of 1.5 of its partner, RZ above HRZ) before they take the edges. The loop delay bench keeps the specification's 1 mV worst case.
