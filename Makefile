# ==============================================================================
# Makefile    Builds, checks and long sweeps of sirel-lock
# ==============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/pll.toml
CORNER  ?= tt

# Benches run under signoff call python3, which must be the project's own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim layout plots tables check loop loop-long loop-whole loop-behavioural dco spe duty flow signoff clean

all: cosim layout

# ------------------------------------------------------------------------------
# Set-up and builds
# ------------------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

cosim: build/cosim/pll_ctrl_cosim.so

build/cosim/pll_ctrl_cosim.so: rtl/*.sv benches/cosim/*.sv benches/cosim/build.sh
	bash benches/cosim/build.sh build/cosim

# The drawn blocks; signoff reads their GDS and extracts them
DRAWN := cml_div2 cml_to_cmos

layout: setup $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/pcells.py
	$(PYTHON) layout/$*.py

# Layout pictures of the README, drawn with KLayout's own Python
plots: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plots/layout.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png; done

tables: setup
	$(PYTHON) sizing/gmid.py build/sizing
	$(PYTHON) sizing/delay.py build/sizing
	$(PYTHON) sizing/npn.py build/sizing

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

check: setup cosim
	$(PYTHON) -m pytest -q

loop: setup cosim layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Long and whole runs, kept out of CI, each recorded in the README with its result
loop-long: setup cosim layout
	LOOP_CYCLES=240 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_long

loop-whole: setup cosim layout
	LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_whole_$(CORNER)

# The same bench with the oscillator and dividers behavioural, at CORNER
loop-behavioural: setup cosim layout
	LOOP_BEHAVIOURAL=dco,cml_div2,tspc_div16 signoff sim $(CONFIG) loop --corner $(CORNER) \
	    --out build/signoff/loop_behavioural_$(CORNER)

dco spe duty: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The logic through the stock OpenROAD flow, which times its own slow and fast corners
flow: setup
	signoff sim $(CONFIG) flow

# Block benches at the six crossings of benches/crossings.toml, kept out of CI
.PHONY: crossings
crossings: setup layout
	bash benches/crossings.sh

# Datasheet plots from their benches, kept out of CI. The spectrum bench
# holds the 4.0 GHz codes of tt, so it runs at tt alone. signoff sim exits 1
# when a row of its bench misses at the corner, which is no reason to leave
# the plot undrawn, so its status is ignored for the dco and model benches.
# Every run empties its folder first, and the plot fails on a table or trace
# that this run did not leave.
.PHONY: spectrum tuning lock-model
PLOT_RUNS ?= build/plots

spectrum: setup layout
	signoff sim benches/tank_spectrum.toml tank_spectrum --corner tt --out $(PLOT_RUNS)/spectrum_tt
	$(PYTHON) doc/plots/tank_spectrum.py $(PLOT_RUNS)/spectrum_tt/spec/tank_spectrum/tt/spectrum.txt \
	    doc/plots/tank_spectrum_tt.png

tuning: setup layout
	-signoff sim $(CONFIG) dco --corner $(CORNER) --out $(PLOT_RUNS)/dco_$(CORNER)
	$(PYTHON) doc/plots/tuning.py $(PLOT_RUNS)/dco_$(CORNER)/spec/dco/$(CORNER)/bands.txt doc/plots/tuning_$(CORNER).png

lock-model: setup
	-signoff sim $(CONFIG) model --corner $(CORNER) --out $(PLOT_RUNS)/model_$(CORNER)
	$(PYTHON) doc/plots/lock_model.py $(PLOT_RUNS)/model_$(CORNER)/spec/model/$(CORNER)/cold_1.0 \
	    doc/plots/lock_model_$(CORNER).png

# Supply power of each analog block at tt, kept out of CI
.PHONY: power
power: setup layout
	signoff sim benches/power.toml power --corner tt --out $(PLOT_RUNS)/power_tt

# RTL mutants from tests/mutants against the RTL testbench and the logic bench,
# kept out of CI, each recorded with the benches that kill it
.PHONY: mutants
mutants: setup
	$(PYTHON) tests/mutants/run.py

signoff: setup cosim layout
	signoff run $(CONFIG)

clean:
	rm -rf build $(VENV)
