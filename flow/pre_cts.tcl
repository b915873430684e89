# The tree builder puts two levels of buffers on every clock net, and each
# gated clock drives only its latch and two flops, which adds about 0.25 ns
# of latency at the slow corner for nothing. Trees are built only on nets
# over Liberty's fanout limit of 8: rdy and the clock of the code latches.
set tree_nets {}
set clock_nets [concat [get_nets rdy] [get_nets -of_objects [all_registers -clock_pins]]]
foreach net $clock_nets {
  set name [get_full_name $net]
  set loads [llength [get_pins -of_objects $net -filter "direction == input"]]
  if {$loads > 8 && [lsearch -exact $tree_nets $name] < 0} {
    lappend tree_nets $name
  }
}
puts "clock trees on: $tree_nets"

set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $::env(CTS_BUF_DISTANCE) \
  -sink_clustering_size $::env(CTS_CLUSTER_SIZE) \
  -buf_list $::env(CTS_BUF_LIST) \
  -clk_nets $tree_nets]
