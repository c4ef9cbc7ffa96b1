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
        bench modulator crossings plots layout-plot signoff pending clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

all: rtl layout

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
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

$(BUILD)/layout/resonator.gds: $(BUILD)/layout/opamp.gds $(BUILD)/layout/cap_array.gds \
                              $(BUILD)/layout/servo.gds

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-generated test-units test-tuner logic-reset

test-generated:
	@mkdir -p $(BUILD)
	tclsh tools/gen_cosine_table.tcl > $(BUILD)/cosine_table.svh
	cmp $(BUILD)/cosine_table.svh rtl/cosine_table.svh

test-units:
	for file in tests/*.test; do tclsh $$file; done

test-tuner: $(BUILD)/logic/tuner_test.vvp
	vvp -n $< > $(BUILD)/logic/tuner_test.log
	tclsh tools/check_cases.tcl $(BUILD)/logic/tuner_test.log tests/cases/tuner_misses.txt

# The logic bench of the sign-off: prints reset_unknowns
logic-reset: $(BUILD)/logic/reset.vvp
	vvp -n $<

# ------------------------------------------------------------------------------
# Benches, one at one corner while designing
# ------------------------------------------------------------------------------

bench:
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

$(BUILD)/crossings/%:
	@mkdir -p $(@D)
	rm -rf $@
	signoff sim bench/crossings.toml $(firstword $(subst -, ,$*)) \
	    --corner $(lastword $(subst -, ,$*)) --samples 0 --out $@ -j 1 > $@.log 2>&1

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
