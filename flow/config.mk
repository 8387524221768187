# ==============================================================================
# config.mk                       stock OpenROAD flow setup for either half
# ==============================================================================

# ---- design ------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  ?= $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM           = ihp-sg13g2
ifeq ($(filter $(DESIGN_NAME),myscoil_tx myscoil_rx),)
  $(error DESIGN_NAME must be myscoil_tx or myscoil_rx)
endif

export DESIGN_NAME
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,$(shell sed -e 's://.*::' $(RTL_DIR)/sources.f))
export SDC_FILE           = $(FLOW_DIR)/$(DESIGN_NAME).sdc
export MYSCOIL_SDC        = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ---- corners -----------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement -------------------------------------------------
# The RX half starts at 50 %, for a core of 519,172 um^2 against the row
# flow_rx_area's 550,000. At 55 % its detailed router broke the antenna rule
# on a net that global routing had left at 3 % of it, and the repair cost a
# second routing pass. The TX half starts at 52 %, for 101,810 um^2 against
# 106,262.
ifeq ($(DESIGN_NAME),myscoil_rx)
  export CORE_UTILIZATION ?= 50
  export PLACE_DENSITY    ?= 0.62
else
  export CORE_UTILIZATION ?= 52
  export PLACE_DENSITY    ?= 0.64
endif
export TNS_END_PERCENT = 100

# A free site either side of every cell lets the router reach each pin from
# its own cell alone. Without it, pin access took 15 CPU-min on the RX half,
# searching the access patterns of every row of abutting cells, against under
# one with it (run record 2026-12-21-flow, section 6).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- clock tree and timing repair --------------------------------------------
# The kit's fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corners.tcl

# ---- routing and fill ----------------------------------------------------------
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Antenna diodes go in after global routing, on every net within 50 % of the
# kit's cumulative ratio. The repair after detailed routing stays on, and its
# second routing pass shows in the bench's count of passes.
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna.tcl
export ANTENNA_RATIO_MARGIN  = 50

# The detailed router finds its own access points. With -no_pin_access it
# reused those of global routing and crashed on the first antenna diode that
# the repair after routing placed, which has none.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1

# The fill goes in after routing, where the kit's decap cells break its rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The RX half's routing sets the bench's length, so it takes the threads.
ifeq ($(DESIGN_NAME),myscoil_rx)
  export NUM_CORES ?= 8
else
  export NUM_CORES ?= 2
endif
