include $(dir $(DESIGN_CONFIG))config.mk

# A core near the cells' own area inside a margin of a few um, a grid of
# rails and stripes since the stock ring needs 17 um, pins on the sides that
# face their blocks, and no clock tree. It misses q setup at the bit-pair
# flops by 5 to 18 ps at the slow corner, so it is not the default.
export CORE_UTILIZATION  = 65
export CORE_MARGIN       = 3
export PLACE_DENSITY     = 0.75
export PDN_TCL           = $(PROJECT)/flow/pdn.tcl
export IO_CONSTRAINTS    = $(PROJECT)/flow/io_pins.tcl
export PRE_CTS_TCL       = $(PROJECT)/flow/clock_split.tcl
export GPL_TIMING_DRIVEN = 0
