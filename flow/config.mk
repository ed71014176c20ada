FTS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = fts_stim
export DESIGN_NICKNAME = fts_stim
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(FTS_ROOT)/rtl/, \
                         fts_stim.sv fts_stim_source.sv fts_sine_rom.sv fts_ciff.sv fts_settle.sv)
export SDC_FILE      = $(FTS_ROOT)/flow/constraint.sdc

# CORNERS
# Repair runs against the cold slow library, where the CIFF loop is slowest,
# and the hot fast one, where hold was tightest. flow/sta.tcl times all four.
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# CLOCK TREE
# Leaf clusters stay within the SDC's fanout limit of 16.
export CTS_CLUSTER_SIZE = 12

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
# Two sites of padding in global placement and one in detailed placement leave
# room for pin access between the compressor cells. Without it detailed routing
# started from about 3400 violations, mostly met1 shorts, and took 21 of the
# flow's 27 CPU-minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export TNS_END_PERCENT  = 100

# SYNTHESIS
# The kit's full-adder cells are left out of the mapping. Their carry takes 1.0
# to 1.35 ns at ss_n40C_1v60, and the adder extraction finds them in every
# prefix level of the written-out carry trees (g | p & g' is a majority), which
# turns a Kogge-Stone sum back into a ripple chain.
export ADDER_MAP_FILE =

# GLOBAL ROUTE
# Timing is repaired after CTS, hold included, on the placed design. A second
# pass on the global routes gains nothing here.
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# flow/sta.tcl times the routed design, so the per-stage metrics are not needed.
export SKIP_REPORT_METRICS = 1
