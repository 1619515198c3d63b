# ---------------------------------------------------------------------------
#  config.mk   stock OpenROAD flow settings for vt_ctrl
# ---------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ---------------------------------------------------------------------------
#  Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = vt_ctrl
export DESIGN_NICKNAME    = vt_ctrl
export PLATFORM           = ihp-sg13g2
export WORK_HOME          = $(PROJECT_DIR)/build/flow
export VERILOG_FILES      = $(addprefix $(PROJECT_DIR)/rtl/, vt_sync.sv vt_counter.sv vt_search.sv vt_ctrl.sv)
export SDC_FILE           = $(PROJECT_DIR)/flow/vt_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# abc would otherwise take the first period in the SDC, that of clk_ref.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ---------------------------------------------------------------------------
#  Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------------------
#  Floorplan and routing
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL      = $(PROJECT_DIR)/flow/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree as well, at the
# leaves and at the root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The platform's decap cells are a known trap here, so the fill has none.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
