BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
ROW_CELLS = ifl_sdfq_1 ifl_tap_1 ifl_fill_1 ifl_fill_2 ifl_fill_4 ifl_fill_8

# DESIGN
export PLATFORM = sky130hs
export DESIGN_NAME = ifl_scan_chain
export DESIGN_NICKNAME = scan_chain
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/block/ifl_scan_chain.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# OUR CELLS
export ADDITIONAL_LEFS = $(PROJECT_DIR)/build/lef/site.lef $(ROW_CELLS:%=$(PROJECT_DIR)/build/lef/%.lef)
export ADDITIONAL_GDS = $(ROW_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/build/lib/imprintflops__tt_025C_1v80.lib
export DONT_USE_CELLS = sky130_fd_sc_hs__*
export FILL_CELLS = ifl_fill_8 ifl_fill_4 ifl_fill_2 ifl_fill_1

# The platform's config.mk is read after this file and sets the site and the
# tap cell with a plain =, so only override holds them (DR1).
override export PLACE_SITE = ifl_hs
override export TAP_CELL_NAME = ifl_tap_1

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70
export POST_TAPCELL_TCL = $(BLOCK_DIR)/row_end_flop.tcl

# NO BUFFER OF OURS YET
# Each setting below waits for ifl_inv_1 and ifl_clkbuf_2 with Liberty, and
# stands in signoff/pending until then.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_repair_design.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_clock_tree.tcl

# GDS
# The platform's KLayout technology maps no LEF or DEF routing layer to its
# GDS number in KLayout 0.30, so the routes landed on layers 1 to 12 that no
# deck reads. Our map file gives each the kit's drawing and label layers.
export GDS_LAYER_MAP = $(BLOCK_DIR)/sky130.map
