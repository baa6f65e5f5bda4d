# vertick build and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAF_BENCHES := coarse_cell mux_level tap_select_mux4 tap_select_inject fine1 fine2 dco_ring tdc divider detector_sign twin bias buffer kick
CORNER ?= tt

.PHONY: all test pytest lock time-step preset-table benches signoff pending python-packages logic logic-bench model

all: rtl

include tables/Makefile.inc
include rtl/Makefile.inc

# Install the Python packages where any is missing
python-packages:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, cocotb" 2>/dev/null || { \
	  echo "make: installing requirements.txt"; \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt; }

# Tests, then sign-off on every configuration
test: rtl python-packages
	@echo "make test: unit tests"
	$(PYTHON) -m pytest -q tests
	@echo "make test: logic smoke bench"
	$(MAKE) --no-print-directory rtl-test
	@echo "make test: signoff run on $(CONFIGS)"
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "make test: open items in signoff/pending"
	@cat signoff/pending

# Closed transistor loop at typical
lock: python-packages
	$(PYTHON) scripts/loop_bench.py --corner tt --plot doc/img/lock_tt.png

# Time step and tolerances of the whole top at each corner, outside CI
time-step: python-packages
	$(PYTHON) scripts/time_step_study.py

# TDC preset against the search's code at the corners and crossings, outside CI
preset-table: python-packages
	$(PYTHON) scripts/preset_table.py --run

# Logic closed around the model at every corner's parameter set, after its reset test
logic: rtl python-packages
	@$(MAKE) --no-print-directory logic-reset
	$(PYTHON) scripts/logic_bench.py

logic-bench: python-packages
	$(PYTHON) scripts/logic_bench.py

# Model figures at one corner
model: python-packages
	$(PYTHON) -m model.run --corner $(CORNER)

# Leaf benches at one corner
benches:
	@for bench in $(LEAF_BENCHES); do \
	  echo "make benches: $$bench at $(CORNER)"; \
	  signoff sim signoff/vertick.toml $$bench --corner $(CORNER) || exit 1; \
	done
