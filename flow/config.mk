export DESIGN_NAME     = artrise_fsm
export DESIGN_NICKNAME = artrise_fsm
export PLATFORM        = sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/../rtl/artrise_fsm.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Ends of 1.62 to 1.98 V and -40 to 85 C. The cells run slowest cold at the
# low supply and fastest cold at the high one, so both are taken at -40 C.
SC_HD_LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
