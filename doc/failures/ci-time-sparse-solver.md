# CI ran past its limit on the Sparse solver

The landing run of `.ci/run` for the model, tuner bench and flow work did not finish within CI's 7200 s, after a run of 6888 s on this machine (2026-12-22).
Cause: every configuration except the modulator deck solved with ngspice's default Sparse solver, whose factorisation dominated the runs of the extracted cells. A run of loop_delay at tt and -40 C spent 153 s of its 283 s transient in factorisation and took 313 s in all. The trim search also scanned each sweep for its peak with a loop in the control language, which took 6 to 8 s a sweep of 628 points, against about 11 s for the sweep itself.
Fix: every configuration's options add KLU, and the peak searches of trim and of the model's resonator runs use vector operations. On the same corner, loop_delay took 125 s with identical figures, bias_loop 150 s against 246 s, opamp_loop 94 s against 214 s, and trim 146 s against 449 s with the same best codes, centre errors and Q (runs of `signoff sim` at tt, 2026-12-23, beside other runs). The resonator noise run of the model keeps Sparse, because ngspice runs no noise analysis with KLU.
