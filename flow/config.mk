export DESIGN_NAME = ztc_trim
export DESIGN_NICKNAME = ztc_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_HOME)/rtl/ztc_trim.sv
export SDC_FILE = $(PROJECT_HOME)/flow/ztc_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS
# the stock flow repairs only the corners that it is given
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# RUN
export NUM_CORES = 2
