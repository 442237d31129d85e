export DESIGN_NAME = rebquad_logic
export PLATFORM    = sky130hd

REBQUAD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(REBQUAD_FLOW)/../rtl/rebquad_logic.sv
export SDC_FILE      = $(REBQUAD_FLOW)/rebquad_logic.sdc

# Synthesis would read the SDC's period, in ns, as ps.
export ABC_CLOCK_PERIOD_IN_PS = 62500

# CORNERS
# Worst setup at 1.60 V and 100 C, worst hold at 1.95 V and -40 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Port delays count from the built clock tree. The stock repair after CTS is
# skipped, and post_cts.tcl reads the SDC again before it repairs. The flow
# erases SDC_FILE ahead of that step, hence REBQUAD_SDC.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export REBQUAD_SDC            = $(SDC_FILE)
export POST_CTS_TCL           = $(REBQUAD_FLOW)/post_cts.tcl
