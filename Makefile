# ==============================================================================
# Makefile  Build, tests and benches of the CTBPSD modulator
# ==============================================================================

CONFIG   := signoff/ctbpsd.toml
BUILD    := build
CORNER   ?= tt
BENCH    ?= modulator
OUT      ?= $(BUILD)/sim/$(BENCH)-$(CORNER)
IVERILOG ?= iverilog -g2012 -I rtl
TMPDIR   ?= /tmp
export TMPDIR

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

RTL        := rtl/notch_tuner.sv rtl/cosine_table.svh
TUNER_TEST := tests/tuner/modulator_standin.sv tests/tuner/tb_notch_tuner.sv

.PHONY: all rtl layout test test-units test-tuner test-generated logic-reset \
        bench modulator crossings model-crossings plots layout-plot signoff pending clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

all: rtl layout extracted model-build

rtl: $(BUILD)/logic/notch_tuner.json

$(BUILD)/logic/notch_tuner.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -p "read_slang -I rtl rtl/notch_tuner.sv; synth -top notch_tuner; check -assert; stat; write_json $@" \
	    > $(BUILD)/logic/synth.log

$(BUILD)/logic/tuner_test.vvp: $(RTL) $(TUNER_TEST)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ rtl/notch_tuner.sv $(TUNER_TEST) 2> $(BUILD)/logic/tuner_test.iverilog.log

$(BUILD)/logic/reset.vvp: $(RTL) bench/logic_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ rtl/notch_tuner.sv bench/logic_reset.sv 2> $(BUILD)/logic/reset.iverilog.log

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Each script in layout/ draws one cell in Magic and writes CELL.gds and its
# .mag views into build/layout, where a parent's script finds its children.
# layout/draw.tcl holds the procedures that every script sources, and draws
# no cell of its own.
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

$(BUILD)/layout/resonator.gds: $(BUILD)/layout/opamp.gds $(BUILD)/layout/cap_array.gds \
                              $(BUILD)/layout/servo.gds

# ------------------------------------------------------------------------------
# Extraction with parallel MOS merged
# ------------------------------------------------------------------------------

# The modulator configurations simulate these netlists. Each starts from the
# capacitance-only Magic extraction of the cell's own configuration, which
# carries the schematic's net names, and only its MOS are merged.
MERGED_CELLS := resonator dac comparator

.PHONY: extracted

extracted: $(MERGED_CELLS:%=$(BUILD)/extracted_merged/%.spice)

$(BUILD)/extracted_merged/%.spice: $(BUILD)/layout/%.gds spice/%.spice signoff/%.toml tools/extract.tcl
	@mkdir -p $(@D) $(BUILD)/extracted_magic/log
	signoff extract signoff/$*.toml $* --to $(BUILD)/extracted_magic \
	    --out $(BUILD)/extracted_magic/log/$* -j 1 > $(BUILD)/extracted_magic/log/$*.log 2>&1 \
	    || { tail -20 $(BUILD)/extracted_magic/log/$*.log; exit 1; }
	tclsh tools/extract.tcl $(BUILD)/extracted_magic/$*.spice $@

$(BUILD)/extracted_merged/resonator.spice: spice/opamp.spice spice/cap_array.spice spice/servo.spice

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-generated test-units test-tuner logic-reset logic-cases

test-generated:
	@mkdir -p $(BUILD)
	tclsh tools/gen_cosine_table.tcl > $(BUILD)/cosine_table.svh
	cmp $(BUILD)/cosine_table.svh rtl/cosine_table.svh

test-units:
	for file in tests/*.test; do tclsh $$file || exit 1; done

test-tuner: $(BUILD)/logic/tuner_test.vvp
	vvp -n $< > $(BUILD)/logic/tuner_test.log
	tclsh tools/check_cases.tcl $(BUILD)/logic/tuner_test.log tests/cases/tuner_misses.txt

# The logic bench of the sign-off: prints reset_unknowns
logic-reset: $(BUILD)/logic/reset.vvp
	vvp -n $<

# ------------------------------------------------------------------------------
# Benches, one at one corner while designing
# ------------------------------------------------------------------------------

bench: extracted
	rm -rf $(OUT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT) -j 1

# The main job: the whole modulator on transistors at typical
modulator:
	$(MAKE) bench BENCH=modulator CORNER=tt

# Plots for the datasheet, from a run of `make modulator`
PLOT_RUN ?= $(BUILD)/sim/modulator-tt/spec/modulator/tt

plots:
	tclsh tools/plot_modulator.tcl $(PLOT_RUN) doc/plots/modulator_tt.png

# Picture of the drawn core, from its GDS (KLayout's Python module)
PYTHON_EXE ?= python3

layout-plot: $(BUILD)/layout/resonator.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/plots/resonator_layout.png 1200

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench once at every crossing of the ranges, two runs
# at a time. doc/crossings_table.md is generated from these runs.
CROSSING_BENCHES := opamp_loop bias_loop startup trim loop_delay dither_step
CROSSING_CORNERS := fast_low_vdd slow_high_vdd slow_bcs fast_wcs
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(BUILD)/crossings/$(bench)-$(corner)))

crossings:
	$(MAKE) -k -j 2 $(CROSSING_RUNS) || true
	tclsh tools/crossings_table.tcl $(BUILD)/crossings > $(BUILD)/crossings/table.md
	cp $(BUILD)/crossings/table.md doc/crossings_table.md

$(BUILD)/crossings/%: extracted
	@mkdir -p $(@D)
	rm -rf $@
	signoff sim bench/crossings.toml $(firstword $(subst -, ,$*)) \
	    --corner $(lastword $(subst -, ,$*)) --samples 0 --out $@ -j 1 > $@.log 2>&1

# The model bench once at every crossing, two runs at a time, after the model
# is built. doc/model_crossings_table.md is generated from these runs.
MODEL_CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(BUILD)/model_crossings/model-$(corner))

.PHONY: model-crossings

model-crossings: model-build
	$(MAKE) -k -j 2 $(MODEL_CROSSING_RUNS) || true
	tclsh tools/crossings_table.tcl $(BUILD)/model_crossings model-crossings > $(BUILD)/model_crossings/table.md
	cp $(BUILD)/model_crossings/table.md doc/model_crossings_table.md

$(BUILD)/model_crossings/model-%: extracted
	@mkdir -p $(@D)
	rm -rf $@
	signoff sim bench/crossings.toml model --corner $* --samples 0 --out $@ -j 1 > $@.log 2>&1

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# >>> model
# Verilator would unroll the model's matrix loops and compile for minutes, so
# the source keeps them rolled with unroll_disable.
MODEL_SOURCES := rtl/notch_tuner.sv rtl/cosine_table.svh model/ctbpsd_model.sv bench/model_run.sv
VERILATOR     ?= verilator

.PHONY: model-build

model-build: $(BUILD)/model/model_run

$(BUILD)/model/model_run: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing --build-jobs 1 -CFLAGS -O2 -Wno-TIMESCALEMOD -Irtl -Imodel --top-module model_run \
	    --Mdir $(BUILD)/model/obj -o model_run \
	    rtl/notch_tuner.sv model/ctbpsd_model.sv bench/model_run.sv > $(BUILD)/model/verilator.log 2>&1 \
	    || { tail -20 $(BUILD)/model/verilator.log; exit 1; }
	cp $(BUILD)/model/obj/model_run $@
# <<< model

# ------------------------------------------------------------------------------
# Logic bench around the model
# ------------------------------------------------------------------------------

# >>> logic
LOGIC_SOURCES := rtl/notch_tuner.sv rtl/cosine_table.svh model/ctbpsd_model.sv bench/logic_tuner.sv
LOGIC_PARAMS  ?= tests/cases/model_params_tt.txt
LOGIC_SEED    ?= 1

.PHONY: logic logic-tuner logic-cases

# The logic bench of the sign-off: prints reset_unknowns and failures, and
# fails only when a build or a run does
logic: logic-reset logic-tuner

# Loops stay rolled. Unrolled, the model's matrix products gave 16 MB of C++
# and a build of over two minutes, to save 14 s of run time.
$(BUILD)/logic/logic_tuner: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY --build-jobs 2 -CFLAGS -O2 \
	    --unroll-count 1 -Irtl -Imodel --top-module logic_tuner --Mdir $(BUILD)/logic/tuner_obj -o logic_tuner \
	    rtl/notch_tuner.sv model/ctbpsd_model.sv bench/logic_tuner.sv \
	    > $(BUILD)/logic/logic_tuner.verilator.log 2>&1 \
	    || { tail -20 $(BUILD)/logic/logic_tuner.verilator.log >&2; exit 1; }
	cp $(BUILD)/logic/tuner_obj/logic_tuner $@

# Every register starts random, so that only a working reset gives the codes
# that the cases expect; Verilator has no unknown values.
logic-tuner: $(BUILD)/logic/logic_tuner
	$< +params=$(LOGIC_PARAMS) +seed=$(LOGIC_SEED) +verilator+rand+reset+2 +verilator+seed+7 \
	    +verilator+quiet > $(BUILD)/logic/logic_tuner.log
	grep -Eq '^failures = [0-9]+$$' $(BUILD)/logic/logic_tuner.log \
	    || { echo "logic_tuner: the run did not finish" >&2; exit 1; }
	grep -E '^(info: |case |failures = )' $(BUILD)/logic/logic_tuner.log

# The bench's failed cases against its listed misses
logic-cases: logic-tuner
	tclsh tools/check_cases.tcl $(BUILD)/logic/logic_tuner.log tests/cases/logic_misses.txt
# <<< logic

# ------------------------------------------------------------------------------
# OpenROAD flow of notch_tuner
# ------------------------------------------------------------------------------

# >>> flow
.PHONY: flow

# The flow bench of the sign-off: prints the slacks, routing violations and
# power of the routed notch_tuner
flow:
	tclsh flow/flow.tcl
# <<< flow

# ------------------------------------------------------------------------------
# Model records and plots, outside CI
# ------------------------------------------------------------------------------

# The records of the model too long for CI (settling over 32 seeds a start and
# input, SNDR against input level, SNDR one step off), one harness run at a
# time at each point, MODEL_JOBS points at once. They take the run folders of
# the model bench from a sign-off of signoff/ctbpsd.toml. doc/model_records.md
# and doc/plots/model_sndr_level.png are generated from them, and
# doc/plots/model_*.png from the run folder MODEL_PLOT_POINT.
MODEL_RUNS       ?= $(BUILD)/signoff/ctbpsd/spec/model
MODEL_POINTS     := tt_temp_-40 tt_temp_85 slow_temp_-40 slow_temp_85 fast_temp_-40 fast_temp_85
MODEL_JOBS       ?= 6
MODEL_PLOT_POINT ?= tt_temp_-40

.PHONY: model-records model-plots

model-records: model-build
	@mkdir -p $(BUILD)/records
	printf '%s\n' $(MODEL_POINTS) | xargs -P $(MODEL_JOBS) -I{} \
	    tclsh bench/model_records.tcl $(MODEL_RUNS)/{} $(BUILD)/records/{}.txt
	tclsh tools/model_records_table.tcl doc/model_records.md doc/plots/model_sndr_level.png \
	    $(foreach point,$(MODEL_POINTS),$(point)=$(BUILD)/records/$(point).txt)

model-plots:
	tclsh tools/plot_model.tcl $(MODEL_RUNS)/$(MODEL_PLOT_POINT) doc/plots "$(subst _temp_, ,$(MODEL_PLOT_POINT)) C"

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
