# CTBPSD crossings

## 1 Runs

Each block's shortest bench was run once at the four crossings of the
specification's ranges, outside CI, by `make crossings`. The crossings are
listed below, as they are defined in `bench/crossings.toml`.

| crossing | transistors | vdd | temperature | R and C |
|---|---|---|---|---|
| fast_low_vdd | ff | 1.08 V | 85 C | bcs |
| slow_high_vdd | ss | 1.32 V | -40 C | wcs |
| slow_bcs | ss | 1.08 V | -40 C | bcs |
| fast_wcs | ff | 1.32 V | 85 C | wcs |

Rows that the lock runs at both temperature ends ran at -40 and 85 C at each
crossing too, in place of the crossing's own temperature. The mismatch samples
of trim were not run there (`--samples 0`). The drawn opamp, arrays, core,
servo, DAC and clocking ran as their extractions. The comparator ran as its
schematic in every bench but dither_step, which ran after its layout key was
added and simulated its extraction. The table's status reads "on the
schematic" wherever any cell of the run, kit cells of the bench among them,
was a schematic.

## 2 Results

Every figure of `make crossings` is in the "Crossings table", which
`tools/crossings_table.tcl` generates from the runs, with the command that
made each. It was not regenerated after the mend below and still holds the
figures of the opamp before it. The rows missed there are listed below, with
their figures after the mend from `signoff run signoff/crossings.toml`.

| block | crossing | row | before | after | limit |
|---|---|---|---|---|---|
| opamp | fast_wcs, -40 C | phase margin, first integrator | 53.5 deg | 61.7 deg | 55 deg min |
| opamp | fast_wcs, -40 C | phase margin, second integrator | 50.5 deg | 59.8 deg | 55 deg min |
| opamp | slow_bcs, 85 C | CMFB phase margin | 53.9 deg | 61.9 deg | 55 deg min |

## 3 Mended cases

At fast_wcs and -40 C the input pair's gm is at its highest and the wcs
resistors raise the 800 Ohm nulling resistors by 10%. Above their zero the
loop gain flattens near gm1 (Rz - 1/gm2), which stayed above 0 dB there, so
the crossover ran out to 540 MHz and met the output pole. The nulling
resistors were cut to 715 Ohm (5.25 um in place of 6 um), which balances
that case against slow_bcs at 85 C, where the zero's lead is needed.

At slow_bcs and 85 C the CMFB sense divider was not flat. The sense pair's
gate and the cmsense wiring add over 100 fF to its bottom, where about 18 fF
had been allowed for, and the bcs cmim caps leave that share larger still.
The divider therefore lagged by 10 deg at the 30 MHz crossover of the CMFB
loop. The two sense caps from the outputs were raised from 50 fF to 73 fF
(7 um squares), and the divider now stays within 2 deg up to 100 MHz at that
corner.

Both changes were drawn in the opamp's layout, and every figure of this
section comes from opamp_loop on the extracted opamp, cap_array, servo, DAC
and comparator. The bench was run at the four crossings and at tt, slow and
fast, at -40 and 85 C each, by a copy of `signoff/crossings.toml` that held
all seven corners, outside CI. The least figures of those runs are listed
below.

| row | least figure | where | limit |
|---|---|---|---|
| loop UGB, both integrators | 196.7 MHz | slow, 85 C | 100 MHz min |
| phase margin, both integrators | 59.7 deg | slow_bcs, 85 C | 55 deg min |
| CMFB phase margin | 61.9 deg | slow_bcs, 85 C | 55 deg min |

The three cases stand as rows of `signoff/crossings.toml`, which runs
opamp_loop alone at slow_bcs and fast_wcs and at both temperature ends. Its
limits are its own, because it includes no locked limits file. The other
benches of `make crossings` were not run again at the crossings after the
mend. Trim was run again at tt, slow and fast, and bias_loop and startup at
slow, as the design note "Phase margins missed at the crossings of the
ranges" records.

## 4 Model at the crossings

The model bench was run once at each of the four crossings, at -40 and 85 C,
by `make model-crossings` (2026-12-23, on the mended opamp, without mismatch
samples). It takes its parameters from block runs of the extracted cells at
the same crossing, as it does at the lock's corners. Every figure is in
`model_crossings_table.md`, which the same target generates. The model's
agreement with the transistors (0.19% at most against 1%), its Q (157 or more)
and its excess phase (0.00075 at most against 0.002) hold at every crossing.
The rows missed there are listed below.

| crossing | row | figure | limit |
|---|---|---|---|
| fast_low_vdd, 85 C | tuning time from a 10% start | not settled within 2^18 clocks | 262,144 clocks max |
| fast_low_vdd, 85 C | code error after 2^18 clocks | 2 steps | 1 step max |
| fast_wcs, 85 C | SNDR after tuning, -6 dBFS | 45.68 dB | 46 dB min |

These are the same misses as the tuner's at the lock's corners (the running
tuner's late settling and its code steps inside the record), and they are
not mended at the crossings. They stand in `signoff/pending`. The stretch
row peak_sndr (54 dB at -3 dBFS) is missed at slow_bcs and -40 C (52.7 dB)
and at slow_high_vdd and 85 C (48.35 dB), and met at the other two crossings.
It gates nothing.
