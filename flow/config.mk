# the logic (rtl/, top ctrl) through OpenROAD-flow-scripts on sky130hd; flow/run.sh runs it
HAGLI := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(HAGLI)/rtl/,sync2.sv reset_sync.sv gray_counter.sv activity.sv \
                         los_detect.sv fb_count.sv seq.sv regs.sv ctrl.sv)
export SDC_FILE = $(HAGLI)/flow/constraint.sdc
# the flow unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads it again under this name
export HAGLI_SDC = $(SDC_FILE)

# slow and fast library corners: 1.60 V at 100 C lies below the IP's 1.71 V at 125 C, 1.95 V at
# -40 C above its 1.89 V at -40 C (the kit has no 1.71 V or 125 C view)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired to 0.1 ns at either corner; timing repair leaves the removal checks alone
export HOLD_SLACK_MARGIN = 0.1

# floorplan and ports: a plain buffer at each port, not the delay cell that the resizer picks
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# tie cells padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(HAGLI)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(HAGLI)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HAGLI)/flow/tie_padding.tcl

# port delays follow the built tree: timing repair after it runs in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HAGLI)/flow/post_cts.tcl

# the worst paths at each corner for bench flow
export POST_FINAL_REPORT_TCL = $(HAGLI)/flow/corners.tcl
