# hatch-vernier: fractional-N all-digital PLL on SKY130.
#   make        the main job: the whole transistor loop at the typical corner (loop bench)
#   make test   the tests and the sign-off run that CI makes (.ci/run calls it)
# Every tool is on the design machine (ngspice 45, Verilator 5, Yosys, signoff); `make tools`
# checks them and stops with a message where one is missing.

SHELL   := /bin/bash
JOBS    ?= $(shell nproc)
CONFIG  := signoff/hatch.toml
export TMPDIR ?= /tmp

.PHONY: all loop test tools unit rtl-case rtl-lint rtl-equiv logic-timing signoff crossings layout layout-draw clean

all: loop

tools:
	@for tool in python3 ngspice verilator iverilog yosys g++ signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (see README, Tools)"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must hold sky130A"; exit 1; }

# The whole loop on transistors at tt: prints lock_error_ps and power_mw.
loop: tools
	signoff sim $(CONFIG) loop --corner tt

# Tests that need no simulator corner: the model's C++ tests, then every Python test of the
# benches' measurements, the TDC map (design review DR-1), the model and its comparison.
unit: tools build/hatch_model build/model_tests
	build/model_tests
	python3 -m unittest discover -s tests -p 'test_*.py'

# One case of the logic bench, by name: passes only if the bench prints PASS for it.
rtl-case: tools
	@test -n "$(CASE)" || { echo "rtl-case needs CASE=name"; exit 1; }
	@rm -rf build/rtl-case && mkdir -p build/rtl-case
	@verilator --binary --timing -j 2 -Wno-fatal --timescale 1ns/1ps --Mdir build/rtl-case \
	  --top-module tb_hatch -o tb_hatch $(RTL_SV) tests/rtl/tb_hatch.sv > build/rtl-case/build.log 2>&1 \
	  || { echo "the logic bench did not build; see build/rtl-case/build.log"; exit 1; }
	@build/rtl-case/tb_hatch > build/rtl-case/sim.log 2>&1; \
	grep -Eq '^tests = [0-9]+' build/rtl-case/sim.log || { echo "the logic bench did not finish; see build/rtl-case/sim.log"; exit 1; }; \
	if grep -Eq '^PASS $(CASE)( |:|$$)' build/rtl-case/sim.log; then echo "PASS $(CASE)"; \
	elif grep -Eq '^FAIL $(CASE)( |:|$$)' build/rtl-case/sim.log; then echo "FAIL $(CASE)"; exit 1; \
	else echo "no case $(CASE) in the logic bench"; exit 1; fi

rtl-lint: tools
	verilator --lint-only -Wall --top-module hatch_ctrl rtl/tdc_map_pkg.sv $(filter-out rtl/tdc_map_pkg.sv,$(wildcard rtl/*.sv))

# The logic against its state at commit REF, cycle by cycle, on random TDC words and register
# writes (tests/rtl/tb_equiv.sv): e_q, e_c, fc, cb, dth and div_sel must match in every cycle.
# REF has two cycles of latency and the logic three: the loop's signals (e_q, e_c, fc, cb) are
# compared with the reference's a cycle before, dth and div_sel in the same cycle.
REF ?= d94b9b7
rtl-equiv: tools
	python3 tests/rtl/equiv.py $(REF) build/rtl-equiv +seed=1 +episodes=200

# Setup timing of the logic at the slow Liberty corner (ss, 100 C, 1.60 V): Yosys maps hatch_ctrl
# to sky130_fd_sc_hd as the logic bench does, OpenSTA times it with REF_CK at 10 ns
# (tools/logic_timing.tcl; q's input delay from tools/retime_clk_q.py). Prints the worst paths from q,
# from q's counts' registers and register to register, q_slack_ns and reg_to_reg_slack_ns, and fails
# when a q path's slack is negative; the register-to-register paths (the filter's product and adders)
# are left to the logic's flow and printed only. The report is build/logic-timing/report.txt.
# LIB_TIMING=$(LIB_TT) times tt.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIB_TT := $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
LIB_TIMING ?= $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
logic-timing: tools
	@test -f $(LIB_TIMING) || { echo "no liberty file $(LIB_TIMING)"; exit 1; }
	@rm -rf build/logic-timing && mkdir -p build/logic-timing
	@yosys -q -l build/logic-timing/yosys.log -p "read_slang $(RTL_SV) --top hatch_ctrl; synth -top hatch_ctrl; \
	  dfflibmap -dont_use *lpflow* -liberty $(LIB_TIMING); abc -dont_use *lpflow* -liberty $(LIB_TIMING); opt_clean; \
	  write_verilog -noattr build/logic-timing/netlist.v" > /dev/null \
	  || { echo "synthesis failed; see build/logic-timing/yosys.log"; exit 1; }
	@LIB=$(LIB_TIMING) NETLIST=build/logic-timing/netlist.v OUT=build/logic-timing/report.txt \
	  sta -no_splash -exit tools/logic_timing.tcl > build/logic-timing/sta.log 2>&1 \
	  || { echo "OpenSTA failed; see build/logic-timing/sta.log"; exit 1; }
	@python3 tools/logic_timing.py build/logic-timing/report.txt

# The corner crossings, outside CI: each block's shortest bench at four more corners, and the
# table doc/crossings.rst written from them (tools/crossings.py).
crossings: tools
	python3 tools/crossings.py

# Sign-off: every row of the specification, over its corners; only SIGNOFF PASS is signed off,
# SIGNOFF OPEN means every failure stands in signoff/pending with its reason.
# Each configuration in signoff/ in turn: the whole PLL, then the delay line alone.
signoff: tools layout
	@mkdir -p build
	@status=0; for config in $(CONFIG) signoff/vdl_line.toml; do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off of $$config failed"; status=1; }; \
	done; \
	echo "---- signoff/pending: figures not met yet, and parts not built yet ----"; \
	grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

test: unit rtl-lint logic-timing layout signoff

# The delay line's layout from the kit's device generators (layout/vdl_line.tcl): Magic in batch
# writes build/layout/vdl_line.mag, its device cells and build/vdl_line.gds; signoff extract
# writes its C-only netlist, whose fingers tools/merge_fingers.py merges into the devices that
# both configurations simulate (build/extracted/vdl_line_merged.spice).
layout: layout-draw
	signoff extract layout/extract.toml vdl_line > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/vdl_line.spice build/extracted/vdl_line_merged.spice

# the drawing alone (the layout fault's build: a layout that fails LVS can't be extracted)
layout-draw: tools
	@rm -rf build/layout build/vdl_line.gds && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vdl_line.tcl \
	  > build/layout/magic.log 2>&1 || { echo "magic failed; see build/layout/magic.log"; exit 1; }
	@test -f build/layout/vdl_line.mag -a -f build/vdl_line.gds || { echo "no layout written; see build/layout/magic.log"; exit 1; }

clean:
	rm -rf build

include model/model.mk
