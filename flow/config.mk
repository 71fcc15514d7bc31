# Range controller on sky130hd, from the RTL to a routed layout
export DESIGN_NAME = tia_range_ctrl
export DESIGN_NICKNAME = tia_range_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TIA_ROOT)/logic/tia_range_ctrl.sv
export SDC_FILE = $(TIA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the clock gate and the set latches become the library's own cells
export VERILOG_DEFINES = -D OPENROAD_CLKGATE -D SKY130_CELLS

# Slow and fast corners, both outside the IP's 1.71 to 1.89 V
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Fixed die, core and pins, so that the macro's wires never move
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export FOOTPRINT_TCL = $(TIA_ROOT)/flow/pins.tcl
export PDN_TCL = $(TIA_ROOT)/flow/pdn.tcl
export MAX_ROUTING_LAYER = met4

# The port buffers may be resized to any buffer, because the platform's
# footprint match keeps the delay buffer that buffer_ports picks, which cannot
# drive range_sel's 35 fF in 200 ps.
override export MATCH_CELL_FOOTPRINT = 0

# Magic's full rules find licon.8a errors inside the kit's clkdlybuf4s15
# cells, which the macro's DRC runs on, so the flow leaves them out
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

# Timing repair after the tree, on both corners
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TIA_ROOT)/flow/post_cts.tcl
export TIA_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
