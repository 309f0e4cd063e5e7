export DESIGN_NAME = hurpi_mode
export DESIGN_NICKNAME = hurpi_mode
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/hurpi_mode.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the block is a handful of gates, so the die is set by its pins and one strap of each grid layer
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# slow is the cold library, slower than the hot one at 1.60 V
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
