PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/wegates.toml

CELLS := $(sort $(notdir $(wildcard cells/we_*)))
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SOURCES := $(wildcard wellsized/*.py) rules/sky130_hd.toml
LIBS := build/lib/wellsized__tt_025C_1v80.lib build/lib/wellsized__ss_100C_1v60.lib
TYPICAL_LIB := lib/wellsized__tt_025C_1v80.lib
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
	sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__o22ai_1 \
	sky130_fd_sc_hd__nand2_2
FANOUT_CELLS := $(CELLS) $(filter-out sky130_fd_sc_hd__inv_1,$(KIT_CELLS))

.PHONY: all layout sizing extracted lib verilog fanout-energy block block-kit block-masters block-figures block-tb \
	block-faults block-energy block-leakage block-report check test grid pin-access sizing-check signoff views clean
.DELETE_ON_ERROR:

all: sizing layout

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# SIZING
sizing: build/sizing.json

build/sizing.json: benches/drive_ratio.sp wellsized/sizing.py rules/sky130_hd.toml | $(VENV)/.installed
	$(PY) -m wellsized.sizing

# LAYOUT AND LEF
layout: $(GDS) $(LEF)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.py $(SOURCES) | $(VENV)/.installed
	$(PY) -m wellsized.build $*

# EXTRACTED NETLISTS AND FANOUT ENERGY
extracted: layout
	$(SIGNOFF) extract $(CONFIG) $(CELLS) $(KIT_CELLS)

# LIBERTY AND VERILOG
# Verilog is written from the committed tt Liberty, so that a Liberty figure
# that moves within rebuilt's 1% cannot change it.
lib: extracted
	$(PY) -m wellsized.characterise $(CELLS)

verilog: | $(VENV)/.installed
	$(PY) -m wellsized.verilog --lib $(TYPICAL_LIB) --out build/verilog

fanout-energy: extracted
	$(PY) -m wellsized.fanout_energy $(FANOUT_CELLS)

# ROUTED BLOCK
# OpenROAD-flow-scripts from $(FLOW_HOME) takes the comparator from RTL to GDS on
# our cells (block) or on the kit's cells of the same functions (block-kit).
# Each build first records the commit and whether the tree was clean. The routed
# results are copied out of the flow's work folder and never committed.
BLOCK_SOURCES := $(addprefix block/comparator16/,comparator16.v config.mk constraint.sdc \
	pre_floorplan.tcl)
BLOCK := build/block/comparator16
BLOCK_KIT := build/block/comparator16-kit
BLOCK_RESULTS := flow/results/sky130hd/comparator16/base
NUM_CORES ?= $(shell nproc)
define run-block
	rm -rf $(1) && mkdir -p $(1)
	$(PY) -m wellsized.provenance $(1)
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath block/comparator16/config.mk) WORK_HOME=$(abspath $(1))/flow \
		NUM_CORES=$(NUM_CORES) BLOCK_CELLS=$(2) > $(1)/flow.log 2>&1 \
		|| { tail -n 40 $(1)/flow.log; exit 1; }
	cp $(1)/$(BLOCK_RESULTS)/1_2_yosys.v $(1)/1_synth.v
	for f in 6_final.odb 6_final.gds 6_final.v 6_final.def 6_final.sdc 6_final.spef; do \
		cp $(1)/$(BLOCK_RESULTS)/$$f $(1)/$$f || exit 1; done
endef

block: $(BLOCK)/6_final.odb

$(BLOCK)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(TYPICAL_LIB) | $(VENV)/.installed
	$(call run-block,$(BLOCK),we)

block-kit: $(BLOCK_KIT)/6_final.odb

$(BLOCK_KIT)/6_final.odb: $(BLOCK_SOURCES) block/comparator16/kit_cells.v | $(VENV)/.installed
	$(call run-block,$(BLOCK_KIT),kit)

# BLOCK CHECKS
# Outside the unit tests: the masters of the synthesised netlist and the final
# database, the report's figures against a second reading of the routed block,
# the testbench on the routed netlist, and the planted faults, each a copy of the
# routed netlist that the testbench must fail.
block-masters: block
	$(PY) -m wellsized.checks.masters --netlist $(BLOCK)/1_synth.v --odb $(BLOCK)/6_final.odb

block-figures: block
	$(PY) -m pytest -q tests/block

block-tb: block
	$(PY) -m wellsized.checks.block_tb --netlist $(BLOCK)/6_final.v

block-faults: block
	$(PY) -m wellsized.checks.block_faults --netlist $(BLOCK)/6_final.v --pending signoff/pending \
		--out $(BLOCK)/faults

# BLOCK FIGURES FROM OPENSTA AND THE LAYOUT
block-report: $(BLOCK)/6_final.odb $(BLOCK_KIT)/6_final.odb | $(VENV)/.installed
	$(PY) -m wellsized.block_report

# BLOCK ENERGY AT TRANSISTOR LEVEL
# Outside CI: both routed blocks extracted by Magic and simulated in ngspice.
block-energy: $(BLOCK)/6_final.odb $(BLOCK_KIT)/6_final.odb | $(VENV)/.installed
	$(PY) -m wellsized.block_energy --out build/block/energy

# BLOCK LEAKAGE FROM LIBERTY
block-leakage: $(BLOCK)/6_final.odb $(BLOCK_KIT)/6_final.odb | $(VENV)/.installed
	$(PY) -m wellsized.block_leakage --out build/block/leakage.md

# TESTS AND SIGN-OFF
test: | $(VENV)/.installed
	$(PY) -m pytest -q tests --ignore=tests/block

grid: layout
	$(PY) -m wellsized.checks.grid --build build $(CELLS)

pin-access: layout
	$(PY) -m wellsized.checks.pin_access --build build --out build/pin_access $(CELLS)

sizing-check: | $(VENV)/.installed
	$(PY) -m wellsized.checks.sizing --pending signoff/pending $(CELLS)

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Every step runs, whatever failed before it, and signoff runs last, so that a
# failing step never hides the signoff verdict. The target fails at the end if
# any step failed.
CHECK_STEPS := all extracted lib verilog block test block-masters block-figures block-tb block-faults \
	grid pin-access sizing-check
check:
	@failed=""; \
	for step in $(CHECK_STEPS) signoff; do \
		$(MAKE) --no-print-directory $$step || failed="$$failed $$step"; \
	done; \
	if [ -n "$$failed" ]; then echo "make check: failed:$$failed" >&2; exit 1; fi

# COMMITTED VIEWS
views: layout lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	mkdir -p lib && cp $(LIBS) lib/
	$(PY) -m wellsized.verilog --lib $(TYPICAL_LIB) --out build/verilog
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

clean:
	rm -rf build
