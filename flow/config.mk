# mikshape_ctrl on sky130hd
export DESIGN_NAME = mikshape_ctrl
export DESIGN_NICKNAME = mikshape_ctrl
export PLATFORM = sky130hd

# Read the RTL as it stands at run time
export VERILOG_FILES = $(sort $(wildcard $(MIKSHAPE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MIKSHAPE_ROOT)/flow/constraint.sdc

# Repair at both corners
LIBERTY_DIR = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Keep the pointer arithmetic off the platform's fa and ha cells
export ADDER_MAP_FILE :=

# Buffer ports with buf_2, not the clock delay buffer that buffer_ports picks
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
