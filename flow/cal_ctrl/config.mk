export DESIGN_NAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/cal_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan on the site grid (0.46 by 2.72 um), 21 rows
export DIE_AREA = 0 0 70 68
export CORE_AREA = 5.06 5.44 64.86 62.56
export PLACE_DENSITY = 0.70

# both corners repaired. the two libraries lie outside the converter's 1.71 to 1.89 V and
# -20 to 100 C on either side. hold is repaired to 0.1 ns because sign-off extracts its own
# parasitics, which differ from the flow's estimate.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# port budgets count from the built tree, so timing repair after cts runs in post_cts.tcl
# with the sdc sourced again. SDC_FILE is unset by that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CAL_CTRL_SDC = $(DESIGN_DIR)/constraint.sdc
