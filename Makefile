SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DEFAULT_GOAL := all
.NOTPARALLEL:
.PHONY: all install views check testcells pinaccess lef extract characterise liberty block levels-synth levels-routed blockcheck pending test clean

CELLS := tap_dw inv_lv_x1 lsup_x1 isolo_x1
CONFIG := signoff/cells.toml
ROW := tests/cases/ifacelint/example.toml
STAMP := build/install.stamp
TIMES := build/times.txt

# Step timer, appends "step seconds" to build/times.txt
timed = start=$$(date +%s); $(2); mkdir -p build; echo "$(1) $$(( $$(date +%s) - start ))" >> $(TIMES)

all: install views check pinaccess characterise

# PYTHON PACKAGES
install: $(STAMP)

$(STAMP): pyproject.toml
	$(call timed,install,python3 -m pip install --quiet --no-cache-dir -e .)
	touch $@

# CELL VIEWS
# views must not depend on install. A fault runs it in a copy of the project,
# where pip would point the editable install at that copy. python3 -m takes the
# copy's own cellgen from the working folder instead.
views:
	$(call timed,views,python3 -m cellgen --out build $(CELLS))

# ROW CHECK
check:
	$(call timed,check,python3 -m ifacelint check $(ROW))

# PIN ACCESS
# The test cells of the pin access faults are counted as ours and built with
# the cells, so that a fault can shrink a pin and build them again.
testcells:
	$(call timed,testcells,PYTHONPATH=. python3 tests/cases/pinaccess/testcells.py build/testcells)

pinaccess: testcells
	$(call timed,pinaccess,python3 -m ifacelint pinaccess $(ROW))

lef:
	cp build/lef/*.lef lef/

extract:
	$(call timed,extract,signoff extract $(CONFIG) $(CELLS))

# LIBERTY AND VERILOG
# The characteriser extracts the cells itself, then runs one ngspice session per
# cell and corner.
characterise:
	$(call timed,characterise,python3 -m characterise --out build $(CELLS))

liberty:
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ROUTED BLOCK
# aon_bridge goes through OpenROAD-flow-scripts into build/block, with the
# committed LEF and Liberty and the GDS that views has just built.
block: views
	$(call timed,block,$(MAKE) -C block)

# LEVELS
# The level rule reads the tt Liberty of both libraries, whose supplies agree
# at 1.80 V. At ss the kit's nearest corner has VPWR at 1.60 V against our 1.62.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_RESULTS := build/block/results/sky130hd/aon_bridge/base
LEVELS = python3 -m ifacelint levels --liberty lib/dual_tt_025C_1v80_0v50.lib --liberty $(KIT_LIB) \
	--levels block/levels.toml --top aon_bridge

levels-synth:
	$(call timed,levels-synth,$(LEVELS) $(BLOCK_RESULTS)/1_2_yosys.v)

levels-routed:
	$(call timed,levels-routed,$(LEVELS) $(BLOCK_RESULTS)/6_final.v)

# BLOCK CHECKS
# Pin access is judged before routing, on the placed DEF, and the rules on the
# filled and routed one. The report fails on a negative slack at tt or ss. Its
# copy in build/ is not committed; reports/aon_bridge.md names the run that
# made it.
blockcheck: levels-synth levels-routed
	$(call timed,blockrules,python3 -m ifacelint check $(BLOCK_RESULTS)/6_final.def)
	$(call timed,blockaccess,python3 -m ifacelint pinaccess build/block/aon_bridge_placed.def)
	$(call timed,blocktaps,python3 -m ifacelint taps build/block/aon_bridge_placed.def)
	$(call timed,blockreport,python3 block/report.py --out build/block/aon_bridge.md > /dev/null)

# TESTS AND SIGNOFF
# The pending list is printed first, so that it shows in every run, also
# one that a build step stops.
pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

test: pending all block blockcheck
	$(call timed,original,python3 -m ifacelint original $(CONFIG))
	$(call timed,pytest,python3 -m pytest -q tests)
	@start=$$(date +%s); \
	status=0; \
	signoff run $(CONFIG) | tee build/signoff.out || status=$$?; \
	echo "signoff $$(( $$(date +%s) - start ))" >> $(TIMES); \
	verdict=$$(tail -n 1 build/signoff.out); \
	if [[ $$status -ne 0 || ( $$verdict != "SIGNOFF PASS "* && $$verdict != "SIGNOFF OPEN "* ) ]]; then \
		echo "signoff ended with '$$verdict', exit code $$status" >&2; \
		exit 1; \
	fi

clean:
	rm -rf build
