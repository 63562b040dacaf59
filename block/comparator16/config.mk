# OPENROAD-FLOW-SCRIPTS CONFIGURATION OF THE COMPARATOR
# Run from the project's root through `make block` (our cells) or
# `make block-kit` (the kit's cells of the same functions). BLOCK_CELLS picks the set.
BLOCK_CELLS ?= we
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = comparator16
export DESIGN_NICKNAME = comparator16
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/comparator16.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# NO ADDERS
# The platform's adder map instantiates sky130_fd_sc_hd__ha_1 and fa_1 by name,
# which DONT_USE_CELLS never reaches.
export ADDER_MAP_FILE :=

# CELL SET
# Every kit cell is dont-use but inverters, buffers and clock buffers, which is the
# set the specification allows besides our cells, taps and fill. Decap and diode
# cells are dont-use too. The kit variant keeps the kit's cells of our
# functions instead of ours.
KIT_LIB := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LIB_CELLS := $(shell sed -n 's/^ *cell *( *"\{0,1\}\(sky130_fd_sc_hd__[a-z0-9_]*\)"\{0,1\} *).*/\1/p' $(KIT_LIB))
ifeq ($(strip $(KIT_LIB_CELLS)),)
$(error no cell read from $(KIT_LIB); FLOW_HOME must hold the sky130hd platform)
endif
KEPT := sky130_fd_sc_hd__inv_% sky130_fd_sc_hd__buf_% sky130_fd_sc_hd__clkbuf_% \
	sky130_fd_sc_hd__tap% sky130_fd_sc_hd__fill_%
KIT_FUNCTIONS := sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_1 \
	sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__o22ai_1 sky130_fd_sc_hd__nand2_2

ifeq ($(BLOCK_CELLS),we)
# Every drawn cell goes into the block, because signoff's routed check needs
# each of them there. A drawn cell without its committed LEF stops the build.
WE_CELLS := $(sort $(notdir $(wildcard $(ROOT_DIR)/cells/we_*)))
WE_LEFS := $(foreach c,$(WE_CELLS),$(ROOT_DIR)/cells/$(c)/$(c).lef)
ifneq ($(filter-out $(wildcard $(WE_LEFS)),$(WE_LEFS)),)
$(error no committed LEF: $(filter-out $(wildcard $(WE_LEFS)),$(WE_LEFS)))
endif
export ADDITIONAL_LEFS = $(WE_LEFS)
export ADDITIONAL_LIBS = $(ROOT_DIR)/lib/wellsized__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach c,$(WE_CELLS),$(ROOT_DIR)/build/gds/$(c).gds)
export DONT_USE_CELLS = $(filter-out $(KEPT),$(KIT_LIB_CELLS))
# Our Liberty goes first. Yosys 0.69 merges the Liberty files into one cached
# SCL for ABC, and where the first file keeps only one-input cells after
# dont-use, the merged SCL holds the second file's cells alone: ABC then has no
# inverter and stops with status B. In the other order the merge holds all 23.
override export LIB_FILES = $(ADDITIONAL_LIBS) $(KIT_LIB)
else ifeq ($(BLOCK_CELLS),kit)
export DONT_USE_CELLS = $(filter-out $(KEPT) $(KIT_FUNCTIONS),$(KIT_LIB_CELLS))
# The filler instantiates our cells by name, and here reaches the kit's instead.
export VERILOG_FILES += $(BLOCK_DIR)/kit_cells.v
else
$(error BLOCK_CELLS must be we or kit, not $(BLOCK_CELLS))
endif
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl

# FLOORPLAN, PLACEMENT AND ROUTING
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# ANTENNAS
# No diode may be inserted, so the flow's antenna repair is off and a violation
# stays in the routed block, where make block-report counts it.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
