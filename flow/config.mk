export DESIGN_NAME = snap_pulse_seq
export DESIGN_NICKNAME = snap_pulse_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SNAP_ROOT)/rtl/snap_pulse_seq.sv
export SDC_FILE = $(SNAP_ROOT)/flow/snap_pulse_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 7812

# CORNERS
# Repair against both ends, each with its own Liberty.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# POST-TREE REPAIR
# The SDC is read again once the tree exists, so that the port delays move to the
# mean register arrival. The flow has unset SDC_FILE by then, hence our own name.
export SKIP_CTS_REPAIR_TIMING = 1
export SNAP_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SNAP_ROOT)/flow/post_cts.tcl
