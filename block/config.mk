# Ipvane parity block

ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts)
endif
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif

# Project folders
export IPVANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export IPVANE_BUILD := $(IPVANE_ROOT)/build/block
IPVANE_CELLS = ipv_inv_8 ipv_buf_16 ipv_dbuf_2 ipv_dxor4_1 ipv_tap ipv_fill_1 ipv_fill_2

# Design
export DESIGN_NAME = ipvane_block
export DESIGN_NICKNAME = ipvane_block
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(IPVANE_ROOT)/block/ipvane_block.v
export SDC_FILE = $(IPVANE_ROOT)/block/constraint.sdc

# Results in build/block
#
# The flow sets its folders with a plain = after this file is read.
export WORK_HOME = $(IPVANE_BUILD)
override export RESULTS_DIR = $(IPVANE_BUILD)
override export LOG_DIR = $(IPVANE_BUILD)/logs
override export REPORTS_DIR = $(IPVANE_BUILD)/reports
override export OBJECTS_DIR = $(IPVANE_BUILD)/objects

# Our views in place of the kit's cells
#
# The flow passes SC_LEF to a single read_lef, so it holds the site alone and
# the cells go in ADDITIONAL_LEFS.
export SC_LEF = $(IPVANE_ROOT)/build/lef/ipvane_site.lef
export ADDITIONAL_LEFS = $(foreach cell,$(IPVANE_CELLS),$(IPVANE_ROOT)/build/lef/$(cell).lef)
export GDS_FILES = $(foreach cell,$(IPVANE_CELLS),$(IPVANE_ROOT)/build/gds/$(cell).gds)
export LIB_FILES = $(IPVANE_ROOT)/lib/ipvane_typ_1p20V_25C.lib
export FILL_CELLS = ipv_fill_2 ipv_fill_1

# The platform sets these with a plain = after this file is read.
override export PLACE_SITE = IpvaneSite
override export MIN_BUF_CELL_AND_PORTS = ipv_buf_16 A X
override export ABC_DRIVER_CELL = ipv_buf_16

# Floorplan on the site and track grid
#
# 130 sites by 11 rows, with margins of 40 sites and 4 rows for the
# platform's power ring. initialize_floorplan moves the core's corner up to a
# whole row from the die origin, and pdn.tcl needs 54 um of core both ways
# for its TopMetal1 and TopMetal2 straps. With a margin of 36 sites the
# ring's via stacks came within 0.1 um of the pins on the die's edge, and
# detailed routing took four minutes to clear the spacing faults.
export DIE_AREA = 0 0 100.80 95.76
export CORE_AREA = 19.20 20.16 81.60 75.60
export MAKE_TRACKS = $(IPVANE_ROOT)/block/tracks.tcl
export TAPCELL_TCL = $(IPVANE_ROOT)/block/tapcell.tcl

# Two threads on every machine
#
# The router's result may follow its thread count, so a fixed count keeps the
# block the same wherever it runs.
export NUM_CORES = 2

# Flow settings for a netlist of our cells
#
# No tie cell exists yet. Timing-driven placement calls remove_buffers, which
# took both ipv_buf_16 of the netlist, and port buffering put a buffer on
# each rail of every pair.
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.50

# Clock tree synthesis below the netlist's clock buffer
#
# From the PC port, clock_tree_synthesis follows the clock through the
# buffer into ipv_dxor4_1, whose PC to Q arc is combinational, and crashes
# (signal 11 in TritonCTS::separateMacroRegSinks). Naming the buffer's net
# stops it there. These are the flow's own arguments besides -clk_nets.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets pc_root
