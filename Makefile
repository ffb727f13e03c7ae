# hatch-vernier: fractional-N all-digital PLL on SKY130.
#   make        the main job: the whole transistor loop at the typical corner (loop bench)
#   make test   the tests and the sign-off run that CI makes (.ci/run calls it)
# Every tool is on the design machine (ngspice 45, Verilator 5, Yosys, signoff); `make tools`
# checks them and stops with a message where one is missing.

SHELL   := /bin/bash
JOBS    ?= $(shell nproc)
CONFIG  := signoff/hatch.toml
export TMPDIR ?= /tmp

.PHONY: all loop test tools unit rtl-lint signoff clean

all: loop

tools:
	@for tool in python3 ngspice verilator yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (see README, Tools)"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must hold sky130A"; exit 1; }

# The whole loop on transistors at tt: prints lock_error_ps and power_mw.
loop: tools
	signoff sim $(CONFIG) loop --corner tt

# Tests that need no simulator corner: the TDC comparator map (design review DR-1).
unit: tools
	python3 tests/test_tdc_map.py
	python3 -m unittest tests/test_loop_measure.py

rtl-lint: tools
	verilator --lint-only -Wall --top-module hatch_ctrl rtl/tdc_map_pkg.sv $(filter-out rtl/tdc_map_pkg.sv,$(wildcard rtl/*.sv))

# Sign-off: every row of the specification, over its corners; only SIGNOFF PASS is signed off,
# SIGNOFF OPEN means every failure stands in signoff/pending with its reason.
signoff: tools
	@mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending: figures not met yet, and parts not built yet ----"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off failed"; exit 1; }

test: unit rtl-lint model-test signoff

clean:
	rm -rf build

include model/model.mk
