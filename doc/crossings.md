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

Every figure is in `crossings_table.md`, which `tools/crossings_table.tcl`
generates from the runs, with the command that made each. The rows missed
there are listed below.

| block | crossing | row | figure | limit |
|---|---|---|---|---|
| opamp | fast_wcs, -40 C | phase margin, first integrator | 53.5 deg | 55 deg min |
| opamp | fast_wcs, -40 C | phase margin, second integrator | 50.5 deg | 55 deg min |
| opamp | slow_bcs, 85 C | CMFB phase margin | 53.9 deg | 55 deg min |

None of them is mended yet, so each stands in `signoff/pending` with its
figure, and no row of `signoff/crossings.toml` exists. At fast_wcs the opamps
are at their fastest while the wcs arrays and Miller capacitors load them
most, which moves the second pole towards the unity-gain frequency. The CMFB
loop at slow_bcs is the slowest sense divider against the fastest passives.
