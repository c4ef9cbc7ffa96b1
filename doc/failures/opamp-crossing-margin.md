# Phase margins missed at the crossings of the ranges

The runs of opamp_loop at the crossings of the ranges (`make crossings`, on the extracted opamp) missed 55 deg three times.
Both integrators' loops had 53.5 and 50.5 deg at fast_wcs and -40 C, and the CMFB loop had 53.9 deg at slow_bcs and 85 C.

The integrator loops crossed 0 dB at 540 MHz at fast_wcs and -40 C, against 292 MHz at 85 C.
Above the zero of the 800 Ohm nulling resistor the loop gain flattens near gm1 (Rz - 1/gm2), and with the input pair at its fastest and the wcs resistors 10% high that plateau stayed above 0 dB, so the crossover ran on to the output pole.
Re-runs of the same bench with the resistor cut to 550 Ohm gave 67 deg there but only 55 deg at slow_bcs and 85 C, where the zero's lead is needed, so the value was set between them.

The CMFB loop lost its margin in the sense divider.
Its response, split out of the bench's two CMFB runs at slow_bcs and 85 C, fell by 1.8 dB and lagged by 10 deg at the 30 MHz crossover.
The bottom cap had been sized for about 18 fF of sense pair gate, but the gate and the extracted cmsense wiring add over 100 fF, and the bcs corner shrinks the cmim share further.

The nulling resistors are now 715 Ohm (2 um by 5.25 um in place of 6 um), and the two sense caps from the outputs are 73 fF (7 um squares in place of 5.7 um), both drawn in the opamp's layout.
With the top caps raised the divider stays within 2 deg up to 100 MHz at slow_bcs and 85 C.

The table below holds the figures of opamp_loop on the extracted opamp before and after the change (with the extracted cap_array, servo, DAC and comparator), run at the four crossings and at tt, slow and fast, at -40 and 85 C each.

| row | before | after |
|---|---|---|
| phase margin, first integrator, fast_wcs, -40 C | 53.5 deg | 61.7 deg |
| phase margin, second integrator, fast_wcs, -40 C | 50.5 deg | 59.8 deg |
| CMFB phase margin, slow_bcs, 85 C | 53.9 deg | 61.9 deg |
| least integrator phase margin of every run | 50.5 deg (fast_wcs, -40 C) | 59.7 deg (slow_bcs, 85 C) |
| least CMFB phase margin of every run | 53.9 deg (slow_bcs, 85 C) | 61.9 deg (slow_bcs, 85 C) |
| least loop UGB of every run | 206.9 MHz (slow_bcs, 85 C) | 196.7 MHz (slow, 85 C) |

The opamps' finite ft moves the resonator, so trim was run again on the extracted core with the new opamp, without mismatch samples, and bias_loop and startup at slow.
The figures before and after the change are listed below, the best code staying the same in every trim run.

| bench | corner | before | after |
|---|---|---|---|
| trim, centre error | tt, -40 / 85 C | 0.222 / 0.227% | 0.224 / 0.230% |
| trim, centre error | slow, -40 / 85 C | 0.211 / 0.055% | 0.214 / 0.051% |
| trim, centre error | fast, -40 / 85 C | 0.146 / 0.198% | 0.145 / 0.197% |
| trim, abs(Q) | tt, -40 / 85 C | 475 / 468 | 461 / 447 |
| trim, abs(Q) | slow, -40 / 85 C | 214 / 251 | 210 / 242 |
| trim, abs(Q) | fast, -40 / 85 C | 844 / 505 | 875 / 523 |
| bias_loop, phase margin | slow, -40 / 85 C | 73.9 / 81.5 deg | 73.8 / 81.5 deg |
| startup, settling | slow, -40 / 85 C | 1.263 / 1.305 us | 1.258 / 1.296 us |

The mended cases stand as rows of `signoff/crossings.toml`.
