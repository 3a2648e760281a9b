# pll_ctrl on sky130_fd_sc_hd

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

SUKVANE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SUKVANE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(abspath $(SUKVANE_FLOW)/../rtl/pll_ctrl.sv)
export SDC_FILE = $(SUKVANE_FLOW)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
# The stock flow repairs one corner unless both are listed, so hold misses at ff would stay.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SUKVANE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SUKVANE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
