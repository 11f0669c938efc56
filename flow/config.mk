export PLATFORM = asap7
export DESIGN_NAME = sl_logic
export DESIGN_NICKNAME = sl_logic

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The post-CTS hook reads the SDC again, and the flow has unset SDC_FILE by then.
export SCILANE_SDC = $(DESIGN_DIR)/constraint.sdc

# Synthesis maps at the slow corner, and every later step times slow and fast together.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
# The router's cost goes with the pins rather than the area, and a 60 % core at a density of 0.72
# left more violations after each pass and took longer, so the core stays at 40 %.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
# The placer raises it to the padded cells' own density (0.57) where that is higher.
export PLACE_DENSITY = 0.55

# A site of padding either side of every cell eases pin access, which shortens routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair waits until the tree is built, so the port budgets count from its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl

# Nothing reads the flow's metrics or its IR-drop maps, and the metrics cost 6 to 11 CPU s a step.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
