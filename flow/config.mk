# ---------------------------------------------------------------------------
# config.mk : stock sky130hd flow settings for the search logic
# ---------------------------------------------------------------------------
export DESIGN_NAME     = ennlux_sar
export DESIGN_NICKNAME = ennlux_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ENNLUX_ROOT)/rtl/ennlux_sar.sv
export SDC_FILE           = $(ENNLUX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port delays count from the clock tree's mean arrival, so timing is repaired
# after the tree is built, with the constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ENNLUX_ROOT)/flow/post_cts.tcl
export ENNLUX_SDC             = $(ENNLUX_ROOT)/flow/constraint.sdc
