# pawphase build and checks
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pawphase.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := func func_narrow irr irr_narrow stage ripple ripple_tran startup mode testpin testpin_narrow idd
CORNER ?= tt
JOBS ?= $(shell nproc)
SIM_ARGS ?=

# Python environment of the tests and the benches' post scripts, built from requirements.txt
# It sees the system's packages too, and its python3 comes first on the path of every recipe,
# signoff's post scripts included.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim noise venv blocks crossings compression ripple100 ripple-budget layout layout-png plots flow testctl test measure-test signoff cases clean

all: test

# every main bench at one corner, then their figures in one table (SIM_ARGS="--samples 0"
# leaves out the mismatch rows)
# signoff empties its --out folder first, so its own output goes beside it. The target fails
# after the table when signoff fails other than by a row that signoff/pending lists, a bench
# gives no figures or a line of its output can't be read.
sim: layout testctl venv
	@echo "== $(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER), log in build/sim.log"
	@mkdir -p build; signoff=0; table=0; \
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) --out build/sim -j $(JOBS) $(SIM_ARGS) > build/sim.log 2>&1 || signoff=$$?; \
	$(PYTHON) scripts/results_table.py build/sim.log --runs build/sim/spec --pending signoff/pending --signoff-status $$signoff $(BENCHES) || table=$$?; \
	if [ $$signoff -ne 0 ]; then echo "$(SIGNOFF) sim exited with $$signoff: see build/sim.log" >&2; fi; \
	[ $$table -eq 0 ]

# noise in both modes at the three corners, for the datasheet
# These benches have no rows, and signoff run leaves out a bench that no row uses, so they run
# here. Each corner's figures are in build/noise/CORNER.log.
NOISE_BENCHES := noise_check noise noise_narrow
noise: layout venv
	@mkdir -p build/noise; set -e; for corner in tt slow_cold fast_hot; do \
	  echo "== $(SIGNOFF) sim $(CONFIG) $(NOISE_BENCHES) --corner $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) $(NOISE_BENCHES) --corner $$corner --out build/noise/$$corner -j $(JOBS) \
	    > build/noise/$$corner.log 2>&1 || { cat build/noise/$$corner.log; exit 1; }; \
	  cat build/noise/$$corner.log; \
	done

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q -r requirements.txt
	@touch $@

# the block benches, each at one corner
blocks:
	@for bench in pps_bias_tb pps_testmux_tb pps_sum_tb; do \
	  $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# the chain and each block's shortest bench over the grid of crossings, outside CI, recorded in doc/crossings.rst
CROSSINGS_JOBS ?= 8
crossings: layout
	$(PYTHON) scripts/crossings.py --signoff $(SIGNOFF) --jobs $(CROSSINGS_JOBS)

# the transistors' input 1 dB compression point at slow_cold in both modes, against the model's, outside CI
# The model benches run two ngspice at a time of their own, so signoff runs one bench at a time. The
# target fails after the table when signoff fails, a figure can't be read or the two differ by more
# than 1 dB.
COMPRESSION_CORNER ?= slow_cold
# ripple over 100 mismatch samples at tt in both modes, outside CI, with its distribution
RIPPLE_SAMPLES ?= 100
ripple100: layout venv
	@echo "== $(SIGNOFF) sim $(CONFIG) ripple --corner tt --samples $(RIPPLE_SAMPLES), log in build/ripple100.log"
	@mkdir -p build; status=0; \
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt --samples $(RIPPLE_SAMPLES) --out build/ripple100 -j $(JOBS) \
	  > build/ripple100.log 2>&1 || status=$$?; \
	grep '^row ' build/ripple100.log; \
	if [ $$status -gt 1 ]; then tail -20 build/ripple100.log; exit $$status; fi; \
	$(PYTHON) scripts/ripple_distribution.py build/ripple100/spec/values.csv --samples $(RIPPLE_SAMPLES)

# the ripple budget: each element's share of the mismatch ripple, schematic at tt, both modes
ripple-budget: venv
	@mkdir -p build; set -e; for mode in 0 1; do \
	  echo "== $(SIGNOFF) sim benches/budget/budget.toml ripple_budget --at narrow=$$mode"; \
	  $(SIGNOFF) sim benches/budget/budget.toml ripple_budget --corner tt --samples 0 --at narrow=$$mode \
	    --out build/ripple_budget_$$mode > build/ripple_budget_$$mode.log 2>&1 || { cat build/ripple_budget_$$mode.log; exit 1; }; \
	done
	$(PYTHON) scripts/ripple_budget_table.py "wide=$$(ls build/ripple_budget_0/spec/ripple_budget/*/budget.tsv)" \
	  "narrow=$$(ls build/ripple_budget_1/spec/ripple_budget/*/budget.tsv)"

compression: layout venv
	@echo "== $(SIGNOFF) sim benches/linearity/linearity.toml at $(COMPRESSION_CORNER), log in build/compression.log"
	@mkdir -p build; signoff=0; check=0; \
	$(SIGNOFF) sim benches/linearity/linearity.toml model model_narrow compression compression_narrow \
	  --corner $(COMPRESSION_CORNER) --out build/compression -j 1 > build/compression.log 2>&1 || signoff=$$?; \
	$(PYTHON) scripts/compression_check.py build/compression/spec --corner $(COMPRESSION_CORNER) \
	  --pair model=compression --pair model_narrow=compression_narrow --within 1 || check=$$?; \
	if [ $$signoff -ne 0 ]; then echo "$(SIGNOFF) sim exited with $$signoff: see build/compression.log" >&2; fi; \
	[ $$signoff -eq 0 ] && [ $$check -eq 0 ]

# the four drawn stages, from one klayout.db script
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pps_stages.py

# one picture of the four drawn stages for the README
layout-png: layout
	klayout -zz -r scripts/layout_png.py

# datasheet plots in doc/plots from the last signoff run of signoff/pawphase.toml
plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/pawphase --out doc/plots

# the test-mode controller through the stock OpenROAD flow, with its slack and violations
flow:
	scripts/flow.sh

# the test-mode controller compiled for d_cosim in the testpin bench
testctl: build/logic/pps_testctl.vvp

build/logic/pps_testctl.vvp: rtl/pps_testctl.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/pps_testctl.sv

measure-test: venv
	$(PYTHON) -m pytest -q tests

signoff: layout testctl venv
	@set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

test: measure-test signoff noise
	@echo "== pending (signoff/pending)"; cat signoff/pending

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
