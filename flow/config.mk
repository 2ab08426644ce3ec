# sar_ctrl on sky130hd, timed and repaired at the slow and fast corners
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
HD_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# corners as sign-off times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Port buffers and repairs use no clkdlybuf4s cell: buffer_ports otherwise takes clkdlybuf4s15_1, a delay cell
# of 0.5 ns at ss, as the buffer on every output, and it stays on the lvl paths that set the setup slack.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
  sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
  sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
  sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export SAR_CTRL_SDC = $(SDC_FILE)

# tie cells
export PRE_DETAIL_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
