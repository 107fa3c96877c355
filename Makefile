# ==============================================================================
# Makefile    Builds, checks and long sweeps of sirel-lock
# ==============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/pll.toml
CORNER  ?= tt

# Benches run under signoff call python3, which must be the project's own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim tables check loop loop-long loop-whole loop-behavioural dco spe duty signoff clean

all: cosim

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

tables: setup
	$(PYTHON) sizing/gmid.py build/sizing
	$(PYTHON) sizing/delay.py build/sizing
	$(PYTHON) sizing/npn.py build/sizing

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

check: setup cosim
	$(PYTHON) -m pytest -q

loop: setup cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Long and whole runs, kept out of CI, each recorded in the README with its result
loop-long: setup cosim
	LOOP_CYCLES=240 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_long

loop-whole: setup cosim
	LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_whole_$(CORNER)

# The same bench with the oscillator and dividers behavioural, at CORNER
loop-behavioural: setup cosim
	LOOP_BEHAVIOURAL=dco,cml_div2,tspc_div16 signoff sim $(CONFIG) loop --corner $(CORNER) \
	    --out build/signoff/loop_behavioural_$(CORNER)

dco spe duty: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block benches at the six crossings of benches/crossings.toml, kept out of CI
.PHONY: crossings
crossings: setup
	bash benches/crossings.sh

signoff: setup cosim
	signoff run $(CONFIG)

clean:
	rm -rf build $(VENV)
