# pawphase build and checks
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pawphase.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := func irr stage ripple startup testpin idd
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all sim blocks crossings layout layout-png plots flow testctl test measure-test signoff cases clean

all: test

# every main bench at one corner, then the figures in one table
sim: testctl
	@mkdir -p build/sim
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  '$(SIGNOFF) sim $(CONFIG) {} --corner $(CORNER) > build/sim/{}.txt 2>&1 || echo "{}: bench failed" >> build/sim/{}.txt'
	@$(PYTHON) scripts/results_table.py $(foreach bench,$(BENCHES),build/sim/$(bench).txt)

# the block benches, each at one corner
blocks:
	@for bench in pps_bias_tb pps_testmux_tb pps_sum_tb; do \
	  $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# each block's shortest bench at the crossings, outside CI, recorded in doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py --signoff $(SIGNOFF)

# the drawn 16 MHz stage, from its klayout.db script
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pps_stage_16m.py

# picture of the drawn stage for the README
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

measure-test:
	$(PYTHON) -m pytest -q tests

signoff: layout testctl
	@set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

test: measure-test signoff
	@echo "== pending (signoff/pending)"; cat signoff/pending

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
