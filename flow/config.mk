# ----------------------------------------------------------------------------
# config.mk                 stock flow settings for clutank_cal
# ----------------------------------------------------------------------------

# clutank_flow.tcl gives SLOW_LIB_FILES and FAST_LIB_FILES, because it times
# the same two libraries afterwards.

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = clutank_cal
export DESIGN_NICKNAME = clutank_cal
export PLATFORM        = sky130hd

# The clock gate and clock buffer come from their kit cells here
export VERILOG_FILES = $(PROJECT)/rtl/clutank_cal.sv \
                       $(PROJECT)/rtl/clutank_counter.sv \
                       $(FLOW_SOURCE)/clutank_cells.v
export SDC_FILE      = $(FLOW_SOURCE)/clutank_cal.sdc
export CLUTANK_SDC   = $(FLOW_SOURCE)/clutank_cal.sdc

export CORNERS = slow fast

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 1379

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/tie_padding.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# div4 and the gated div4 get no tree. A balanced tree put the run
# synchronizer 0.3 ns behind the clock gate and failed the gate's enable
# check at the slow corner.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -clk_nets {clk_ref counter.clock_buffer.X}

export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED   = 7
export NUM_CORES = 2
