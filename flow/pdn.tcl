# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The stock ring needs some 17 um of margin around the core, more than the
# register's own width, so the grid is the rails with TopMetal1 stripes over
# the core, and the stripes are the block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {20.0} -offset {6.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
