export DESIGN_NAME     = urbel_ctrl
export DESIGN_NICKNAME = urbel_ctrl
export PLATFORM        = sky130hd

URBEL_LOGIC := $(abspath $(dir $(DESIGN_CONFIG)))
export SDC_FILE := $(URBEL_LOGIC)/urbel_ctrl.sdc

# SYNTHESIS
# Yosys keeps its own adders and the Kogge-Stone map, then extract_fa with the platform's adder
# cells and ABC's speed script aim at fb. With ABC in Yosys's own pass the adders become ripple
# chains and fb misses by 13.8 ns at the slow corner.
export SYNTH_ARGS             = -noabc
export ABC_AREA               = 0
export ABC_CLOCK_PERIOD_IN_PS = 9500

# CORNERS
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# a222oi_1's inner pins left ten violations that only detailed routing's stubborn-tile pass
# cleared, at a third of the router's CPU time. A site of padding each side of every cell cut
# pin access from 6 to 2 CPU-minutes and the router's first count of violations by a third.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
