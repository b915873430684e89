PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

# the register as make synth maps it, so each gated clock stays one nand
export VERILOG_FILES       = $(PROJECT)/rtl/sar_logic.sv
export SYNTH_NETLIST_FILES = $(PROJECT)/build/rtl/sar_logic_synth.v
export SDC_FILE            = $(PROJECT)/flow/sar_logic.sdc

# both Liberty corners, so that hold is repaired at the fast one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The stock ring lies 1 um inside the die edge, where its via stacks on
# Metal3 crowd the pins, and the router spent 5 minutes of CPU on one
# spacing error beside rdy. A margin of 20 um keeps the ring off the pins.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.60

# The ports stay on the register's own cells, as the converter benches
# simulate them. Buffers on every port added 38 cells for no slack.
export DONT_BUFFER_PORTS = 1

# The resizer's sg13g2_buf_16 on q and a tree of sg13g2_buf_4 on rdy cost
# 40 uW at tt, for slack that the register does not need
export DONT_USE_CELLS = sg13g2_buf_8 sg13g2_buf_16 sg13g2_inv_8 sg13g2_inv_16

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_1
export PRE_CTS_TCL      = $(PROJECT)/flow/pre_cts.tcl

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# tracks on the cells' grid, and a lighter routing adjustment
export MAKE_TRACKS   = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads are enough for a hundred cells and keep the CPU time down
export NUM_CORES = 2
