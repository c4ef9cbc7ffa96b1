# SNDR after tuning fell below 46 dB where the code moved during the record

The sign-off run of signoff/ctbpsd.toml on 2026-12-22 (model view, parameters from the extracted cells) gave sndr_db 43.51 dB at slow and -40 C, 44.41 dB at slow and 85 C and 45.49 dB at tt and 85 C against 46; the other three points and the four mismatch samples at tt gave 49.4 to 55.7 dB.
Cause: the tuner still runs through the 2^16-clock record, and at these points the code moved during it: at slow and -40 C the -10% start's code went from the best code 21 to 20 at clock 271,508 and back at 306,965; at tt and 85 C the +10% start's code went from 49 to 48 at clock 320,257. A step in the record shifts the notch for part of it and leaves the loop's transient in the channel. The same model with the code held (make model-records, tt and -40 C) gives 54.2 dB at the best code, 52.2 dB one step above and 45.0 dB one step below, so even a settled code one step off can miss.
Attempt 1, not taken: once settled, a wider dead band (no step while 2 |nA - nB| <= nA + nB, about 1.4 steps of detuning, against 4 |nA - nB| <= nA + nB, about 0.65 steps, before settling). Run with the harness on the parameter files of the same sign-off run, the worst SNDR of the six points rose to 45.36 dB (slow and 85 C, the -10% start ending one step below the best code), but the logic bench's case dither_off_with_tone failed: with the tone back on at the best code the tuner did not settle within 2^18 clocks.
Attempt 2, not taken: the same with the held band at 8 |nA - nB| <= 3 (nA + nB). A mismatch sample at tt fell to 41.97 dB (the -10% start ending one step below).
Attempt 3, not taken: once the tuner had locked and no dithered block was pending, the dead band was shifted up, so that a step up needed 8 (nA - nB) > nA + nB and a step down 2 (nB - nA) > nA + nB. With the code held and the tone on, the two bins balance about half a step below the code of best SNDR, and the even band let the code drift to the costly side. Run with the harness on parameter files of `signoff sim` runs at the six points (2026-12-23, the fast ones with KLU in the block runs) at seed 1, the worst SNDR rose to 45.99 dB at slow and -40 C, and every start came within one step of the best code by 197,269 clocks, which also met the tuning rows at fast and -40 C. The tuner's Icarus bench passed its 17 cases, but the logic bench's case first_step_from_below failed: the first decision from the -10% start, still made with the even band, stepped up from the model state that the earlier cases left.
The same runs showed why the last decibel is hard to reach: the SNDR at one held code varies by 3 dB with the noise seed (code 21 at slow and -40 C, 47.4 to 50.4 dB over seeds 1 to 6), and a block of the tone run that falls below the dither floor turns the dither on for four blocks, which costs up to 13 dB when it lands in the record.
Three attempts are recorded, none taken; the row stays in signoff/pending, printed as unmet with the figure of the design as built.
