# ----------------------------------------------------------------------------
# config.mk    ORFS settings of the trim_sar logic
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design
export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc

# The SDC sets its period through a variable, which the flow can't read for
# synthesis, so the 50 MHz clock is given to ABC here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is at least 100 um on a side and sits 20 um inside the die, which
# holds the platform's power ring (16.5 um from the core edge). The core
# edges snap inwards to the rows and sites, so 105 um is asked for and
# 104.64 by 102.06 um results.
export DIE_AREA      = 0 0 145 145
export CORE_AREA     = 20 20 125 125
export PLACE_DENSITY = 0.4

# Clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/scripts/post_cts.tcl
export TRIM_SAR_SDC           = $(SDC_FILE)

# Routing
export MAKE_TRACKS   = $(WORK_HOME)/scripts/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/scripts/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
