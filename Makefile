# ------------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of wigeon-pa
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  ?= signoff/wigeon_pa.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all setup rtl gmid layout layout-png test system sim signoff plots pending clean

all: rtl

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

gmid:
	$(PYTHON) tools/gmid.py $(BUILD)/gmid $(CORNER)

layout:
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/pa_core.py $(BUILD)/gds/pa_core.gds

layout-png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py $(BUILD)/gds/pa_core.gds doc/plots/pa_core_layout.png

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

system: rtl
	signoff sim $(CONFIG) system --corner $(CORNER)

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

plots:
	$(PYTHON) tools/plots.py $(BUILD)/signoff/wigeon_pa/spec/sweep/tt/sweep_levels.csv doc/plots/sweep_tt.png tt
	$(PYTHON) tools/plots.py $(BUILD)/signoff/wigeon_pa/spec/sweep/ss_hot/sweep_levels.csv doc/plots/sweep_ss_hot.png ss_hot

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec
