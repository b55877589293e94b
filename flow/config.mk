export DESIGN_NAME = goose_tx_logic
export DESIGN_NICKNAME = goose_tx_logic
export PLATFORM = sky130hd

GOOSE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(GOOSE_ROOT)/rtl/goose_tx_logic.sv \
                       $(GOOSE_ROOT)/rtl/goose_sleep_controller.sv \
                       $(GOOSE_ROOT)/rtl/goose_ppm_encoder.sv
export SDC_FILE = $(GOOSE_ROOT)/flow/goose_tx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# library corners
# the kit has no slow library at 1.62 V or 125 C, so the slow corner takes
# 1.60 V at 100 C, and the fast corner 1.95 V at -40 C
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# the power grid straps repeat every 27 um, so the core holds two of each
export DIE_AREA = 0 0 70 70
export CORE_AREA = 8 8 62 62
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
