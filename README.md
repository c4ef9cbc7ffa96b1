# CTBPSD

CTBPSD is a 1.2 V second-order continuous-time bandpass sigma-delta modulator
for the IHP SG13G2 PDK. It digitises a 100 kHz channel at a 4 MHz IF into a
one-bit stream at 16 MHz. An active-RC resonator, tuned by a 7-bit cap_cmim
array, is followed by a current-mode latched comparator, and RZ and HRZ
current DACs feed the decision back into the first summing node. The notch
tuner (SystemVerilog) estimates the noise at 3.875 and 4.125 MHz from the
bitstream and steps the array code while the modulator runs.

```
 inp/inn --Rin--+                                         code[6:0]
                v i1p/i1n                                     |
         +------------------------ resonator -----------------+------+
         | integrator 1 (opamp, 2 arrays) --R--> integrator 2 (opamp, 2 arrays)
         |        ^  +---------------- R (cross-coupled) <-------------+
         +--------+---- v1p/v1n ----------------------------------------+
                  |          |
            dac (RZ, HRZ)    +--> comparator --> clocking --> dout --> notch_tuner --> code
                  ^                   ^             |
                  +---- d_rz, d_hrz --+---- clk ----+
```

## Results

The table below holds the figures of this cut and the view that each row's
run simulated. The rows come from the `signoff run` of `signoff/ctbpsd.toml` in
the clean-clone run of `.ci/run` on 2026-12-23 (commit 4830821), whose per-corner
figures land in `build/signoff/ctbpsd/report.json`, and the flow rows from
that run's `make flow`. The datasheet
(`doc/datasheet.md`) gives an earlier run point by point. "Extracted" names the drawn cells whose
Magic extraction (capacitance only) the bench simulated; the core, DAC and
comparator of the modulator configurations are that extraction with parallel
MOS merged (`make extracted`). The opamp_loop and
bias_loop benches rebuild the resonator around the extracted opamp, cap_array
and servo cells, with the rest of the core as schematic, so that a probe can
break each loop. Every other bench instantiates the whole extracted core.

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| opamp 1 loop UGB | 100 MHz min | 196.7 MHz | slow, 85 C | extracted opamp, cap_array, servo, dac, comparator |
| opamp 1 phase margin | 55 deg min | 60.2 deg | fast, 85 C | the same |
| opamp 2 loop UGB | 100 MHz min | 206.4 MHz | slow, 85 C | the same |
| opamp 2 phase margin | 55 deg min | 60.5 deg | fast, 85 C | the same |
| CMFB phase margin | 55 deg min | 64.7 deg | fast, 85 C | the same |
| bias servo phase margin | 55 deg min | 70.0 deg | fast, -40 C | the same |
| start-up from the all-high state | 2 us max | 1.30 us | slow, 85 C | extracted resonator core |
| centre at the best code | 0.5% max | 0.230% | tt, 85 C | extracted core, comparator, dac |
| centre, 8 mismatch samples | 0.5% max | 0.244% | tt, sample 3 | the same |
| comparator-to-DAC delay | 6.25 ns max | 4.23 ns | slow, 85 C | extracted comparator, clocking, dac, core |
| resonator headroom, 128 clocks, at typical | 150 mV min | 345 mV | tt, code 52 | extracted core, comparator, clocking, dac; ctbpsd top schematic |
| resonator headroom, 128 clocks | 150 mV min | 257 mV | slow, code 21 | the same |
| -6 dBFS tone in the bitstream, at typical | -8 to -4 dBFS | -6.57 dBFS | tt | the same |
| -6 dBFS tone in the bitstream | -8 to -4 dBFS | -6.57 dBFS (-6.27 to -6.57) | tt | the same |
| power of the modulator | 6 mW max | 3.43 mW | tt | the same |
| resonator abs(Q) at the best code (own row) | 150 min | 210 | slow, -40 C | extracted core, comparator, dac |
| dither threshold step (own row) | 91 mV min | 99.4 mV | fast, -40 C | extracted comparator, clocking |
| headroom at the reset code 64 (own row, `signoff/reset_code.toml`) | 150 mV min | 337 mV | slow | as the modulator rows |
| tuner outputs unknown after reset | 0 | 0 | Icarus | RTL |
| model f0 against transistors, 8 codes | 1% max | 0.195% | fast, -40 C | model; AC runs of the extracted core |
| tuning time from 10% starts | 262,144 clocks max | missed: not settled within 2^18 | fast, -40 C | model from extracted-cell parameters |
| code error after 2^18 clocks | 1 step max | missed: 2 | fast, -40 C | the same |
| SNDR after tuning, -6 dBFS | 46 dB min | missed: 44.50 dB | slow, -40 C | the same |
| SNDR after tuning, 4 mismatch samples | 46 dB min | 46.12 dB | tt, sample 3 | the same |
| peak SNDR, -3 dBFS (stretch) | 54 dB min | 48.75 dB | slow, 85 C | the same |
| model Q excess, abs(1/Q_model - 1/Q_trim) (own row) | 0.002 max | 0.00074 | fast, 85 C | the same |
| model abs(Q) at the best code (own row) | 150 min | 208 | slow, -40 C | the same |
| logic bench failures | 0 | 0 | model seed 1 | RTL around the model (Verilator) |
| setup and hold slack | 0 ns min | 28.727 / 0.057 ns | slow and fast Liberty | routed notch_tuner |
| routing violations | 0 | 0 | | routed notch_tuner |
| logic power | 6 mW max | 1.187 mW | typical Liberty | routed notch_tuner |
| total power, modulator and logic (goal) | 6 mW max | 4.62 mW | tt | sum of the two rows |

The modulator benches find each corner's best code within their own run, by
AC runs of the whole modulator with its clock held low, and then hold it at
the code pins: 52 at tt, 21 at slow and 93 at fast in this run. The drawn cells, their areas (CELL.area_um2 of
their own configurations) and the row that each configuration runs on its
extraction, beside DRC and LVS, are listed below.

| cell | area (um2) | own configuration | its row, worst figure |
|---|---|---|---|
| opamp | 10519 | signoff/opamp.toml | opamp1_pm, 64.0 deg (min 55) |
| cap_array | 11536 | signoff/cap_array.toml | tuning_range C(127)/C(0), 1.937 (min 1.667) |
| servo | 2948 | signoff/servo.toml | bias_pm, 72.0 deg (min 55) |
| resonator | 122115 | signoff/resonator.toml | centre, 0.230% (max 0.5) |
| comparator | 10451 | signoff/comparator.toml | dither_step, 99.1 mV (min 91) |
| clocking | 428 | signoff/clocking.toml | enable_delay, 1.82 to 4.18 ns (1.6 to 4.5) |
| dac | 4104 | signoff/dac.toml | dac_ratio, 0.10% (max 1) |

The rows that are not met yet, and every part not built yet, are listed in
`signoff/pending` with their reasons and best figures. The tuner's testbench (`make test`) runs
the tuner on a behavioural stand-in loop and passes all 17 of its cases, the
quiet-input and dither cases among them. The blocks' shortest benches were
also run at the crossings of the ranges (`doc/crossings.md`). The three phase
margins that fell below 55 degrees there were mended in the opamp and stand
as rows of `signoff/crossings.toml`. The model was run at the crossings too
(`make model-crossings`, about 7 minutes), where it misses the tuning rows at
one crossing and the SNDR row at another; both stand in `signoff/pending`.

## Use

Two commands set the project up and run it:

```
make modulator    # the main job: the whole modulator on transistors at typical, about 13 minutes
make test         # unit tests, the tuner's testbench and its reset test
```

`make extracted` extracts the resonator core, the DAC and the comparator from
their layouts with parallel MOS merged, which the modulator's configurations
simulate (part of `make all`, and run by `make bench` first). `make
model-build` builds the real-number model and its harness in Verilator
(part of `make all`), `make logic` runs the tuner's benches (the reset test
and the bench around the model, about a minute), and `make flow` routes
notch_tuner with the kit's stock OpenROAD flow (about 11 minutes; it needs
`FLOW_HOME`).

`make bench BENCH=trim CORNER=slow` runs one bench at one corner, and
`make signoff` runs the sign-off of the modulator's configuration. `make
layout` draws every cell into `build/layout` (part of `make all`), `make
crossings` runs each block's shortest bench at the crossings of the ranges
(outside CI, about an hour), and `make layout-plot` draws the core's picture.

The project needs the `signoff` command, which judges the design against the
locked specification (`signoff help`). Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

It also needs ngspice 45 with the PDK's OSDI models, Magic 8.3 and Netgen
(which `signoff` runs for LVS), KLayout, Icarus Verilog 13, Verilator 5,
Yosys with read_slang, tclsh with tcllib, the ihp-sg13g2 PDK under
`PDK_ROOT`, and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`.
`make plots` needs gnuplot (Debian's gnuplot-nox), and `make layout-plot`
KLayout's Python module (`PYTHON_EXE`).

## Layout of the project

The folders are listed below.

| folder | contents |
|---|---|
| spice/ | one block a file: opamp, cap_array, servo, resonator, comparator, dac, clocking, ctbpsd |
| bench/ | ngspice benches, the reset test of the tuner and the crossings' configuration |
| layout/ | one Magic Tcl script a drawn cell (opamp, cap_array, servo, resonator, comparator, clocking, dac) and draw.tcl, the drawing procedures that they source |
| rtl/ | notch_tuner and its generated cosine table |
| model/ | the real-number SystemVerilog model of the modulator |
| flow/ | the script and configuration of the OpenROAD flow of notch_tuner |
| tools/ | Tcl measurements (tone level, headroom, power, bitstream spectrum and SNDR, the model bench's figures), the MOS merge of the extractions, the table generators and the layout picture |
| tests/ | unit tests, the tuner's testbench, cases and planted faults |
| signoff/ | the modulator's configuration, the reset-code headroom's, one of kind analog a drawn cell, the crossings' opamp rows, the copied lock and the pending list |
| doc/ | datasheet, design review, crossings and notes on design failures |

## CI

`.ci/run` installs what it uses, builds the RTL, the layouts and the model,
and then runs `signoff run` of `signoff/ctbpsd.toml` on all cores but one,
`signoff/reset_code.toml` (the two modulator runs at the reset code) and the
drawn cells' own configurations one after another, two runs at a time each,
beside it, with `make test` beside them too, and prints the pending list.

The sign-off runs its benches in the order of the rows, and the locked rows
list the modulator's first, so its three runs on the extracted cells start
with CI, beside the two of `signoff/reset_code.toml`. These five runs
simulate the resonator core, DAC and comparator from `make extracted`, whose
parallel MOS are merged (647 MOS in place of 1,338), and take about 13
minutes each alone where the unmerged netlists took 26 (design note "The
modulator bench timed out on the extracted cells"). The clean-clone run of
`.ci/run` with an empty HOME on 2026-12-23 (commit 4830821, 8 cores) took
1392 s of wall time, inside the aim of 30 minutes: the rows of
`signoff/ctbpsd.toml` took 1184 s and its planted faults 112 s. On a machine
of the same kind that runs the modulator bench 1.9 times slower (23.8 minutes
alone at tt), the clean-clone run at commit 5a8f272 on 2026-12-23 took 3106 s,
past that aim, with the five modulator runs at 41.4 to 43.5 minutes against
their limit of 60 (design note "The modulator runs timed out on a slower
machine").

The four planted faults are a wrong DAC ratio and an inverted tuner step
(`signoff/ctbpsd.toml`), the opamp without its Miller capacitors
(`signoff/opamp.toml`, whose own opamp1_pm row runs the same bench) and a
layout fault of the array (`signoff/cap_array.toml`). The wrong DAC ratio is
aimed at the row sndr, which misses without the fault too, so the sign-off
cannot judge it, and it stands in `signoff/pending`. Aimed at sndr_mismatch in
a second clean-clone run on 2026-12-23 (4782 s), it made the model bench stop
rather than print a failing SNDR, which the sign-off does not count as a catch
(design note "The wrong DAC ratio stops the model bench instead of moving its
SNDR").
