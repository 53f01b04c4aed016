# korsense_logic on sky130hd with the stock OpenROAD flow (run by benches/logic_flow.py)

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW_DIR)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = korsense_logic
export DESIGN_NICKNAME = korsense_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/oes_pointer.sv \
                       $(LOGIC_ROOT)/rtl/oes_rotator.sv \
                       $(LOGIC_ROOT)/rtl/korsense_logic.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# Repair at both ends of the supply and temperature range, not at the platform's tt view.
# The slow view is 1.60 V and 100 C, the nearest the kit has to 1.62 V and 105 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A few dozen logic cells. The core is kept wide enough for two straps of the grid on met4 and met5.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK = 0

# Pin access costs about 95 CPU-s on this library each time it runs. Detailed routing takes the
# access points that global routing stored in the database instead of finding them again.
ifeq ($(OR_SEED),)
$(error OR_SEED must be set, for the detailed router's seed)
endif
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed $(OR_SEED) -verbose 1
