# ------------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of wigeon-pa
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  ?= signoff/wigeon_pa.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all setup rtl gmid layout extract layout-png floorplan test system sim sweep-tight signoff plots pending mismatch
.PHONY: crossings trim-part body-compare imd3-scan datasheet clean

all: rtl layout extract

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
setup:
	bash tools/check_setup.sh $(PYTHON)
	$(PYTHON) -m pip install -q -r requirements.txt

rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

gmid:
	$(PYTHON) tools/gmid.py $(BUILD)/gmid $(CORNER)

# drawn blocks beside the power cell, each by a script of its own
BLOCKS := rep_buf bias_ref bias_dac trim_cmp cas_div out_damp in_damp seg_sw out_sw
DRAWN  := pa_core $(BLOCKS)

layout:
	mkdir -p $(BUILD)/gds
	for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py $(BUILD)/gds/$$cell.gds || exit 1; done

# Magic's extraction of the drawn cells, then the same netlists with the
# parallel fingers of each device merged, which the benches simulate
extract: layout
	signoff extract signoff/extract/pa_core.toml pa_core
	$(if $(BLOCKS),signoff extract signoff/extract/blocks.toml $(BLOCKS))
	for cell in $(DRAWN); do \
	    $(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/extracted/$${cell}_merged.spice || exit 1; \
	done

layout-png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py $(BUILD)/gds/pa_core.gds doc/plots/pa_core_layout.png

floorplan: layout
	$${PYTHON_EXE:-python3} tools/floorplan.py $(BUILD)/gds doc/plots/macro_floorplan.png

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	bash benches/logic.sh

system: all
	signoff sim $(CONFIG) system --corner $(CORNER)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# placed sweep again at a tenth of the step, with the change in each figure
sweep-tight: all
	SWEEP_TIGHT=1 signoff sim $(CONFIG) sweep --corner $(CORNER) --samples 0

signoff: all
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Longer runs outside CI
# ------------------------------------------------------------------------------
SAMPLES   ?= 200
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_hot_fast_passives ff_cold_slow_passives
SHORTEST  := startup startup_trimmed loop trim trim_open ibias sparam sweep mode
SEED      ?= 1
BODY_TIED    := $(BUILD)/body_tied
BODY_DESIGNS := self_biased=spice body_tied=$(BODY_TIED)

mismatch: all
	TRIM_DRIFT=0 signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLES) | tee $(BUILD)/mismatch.log
	$(PYTHON) tools/mismatch.py $(BUILD)/signoff/wigeon_pa.sim.trim/spec/values.csv | tee -a $(BUILD)/mismatch.log

# one part of the draw SEED, trimmed as the tester does and retested at CORNER
trim-part: all
	signoff sim signoff/tester/tester.toml trim_part --corner $(CORNER) --samples 2 --seed $(SEED) -j 2
	$(PYTHON) tools/trim_report.py $(CORNER) $(SEED) $(BUILD)/tester

# Every bench runs at every crossing, and a missed row does not stop the runs.
crossings: all
	rm -f $(BUILD)/crossings.log
	for corner in $(CROSSINGS); do for bench in $(SHORTEST); do \
	    signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        | tee -a $(BUILD)/crossings.log; done; done

# two tones on the transistors at six output levels against the model
imd3-scan: all
	signoff sim signoff/studies/studies.toml imd3_scan --corner $(CORNER) --samples 0

datasheet:
	$(PYTHON) tools/datasheet.py $(BUILD)/signoff/wigeon_pa doc/datasheet.rst

# Sweep and model on the schematics, as drawn and with the bodies on VSS. A
# missed row does not stop the runs, and the table fails on a missing figure.
body-compare: rtl
	$(PYTHON) tools/body_tied.py $(BODY_TIED)
	rm -f $(BUILD)/body_compare.log
	for design in $(BODY_DESIGNS); do for bench in sweep model; do \
	    signoff sim $(CONFIG) $$bench --corner tt,ss_hot -j 2 --schematic --samples 0 \
	        -D schematics=$${design#*=} --out $(BUILD)/signoff/$${design%=*}.$$bench \
	        | tee -a $(BUILD)/body_compare.log; done; done
	$(PYTHON) tools/body_compare.py $(BUILD)/signoff doc/plots

plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff doc/plots

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec
