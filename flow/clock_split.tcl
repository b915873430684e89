# The register needs no clock tree. A net over Liberty's fanout limit of 8
# (rdy with ten gates, and the clock of the ten code latches) gets one
# sg13g2_buf_1, which takes the loads farthest from the driver, and every
# other clock net stays as synthesis left it.
proc term_xy {term} {
  if {[catch {$term getAvgXY} xy] == 0 && [lindex $xy 0]} {
    return [lrange $xy 1 2]
  }
  set box [$term getBBox]
  return [list [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
}

proc split_clock_net {block net limit} {
  set driver {}
  foreach bterm [$net getBTerms] {
    if {[$bterm getIoType] eq "INPUT"} {
      set driver [term_xy $bterm]
    }
  }
  set loads {}
  foreach iterm [$net getITerms] {
    if {[$iterm getIoType] eq "OUTPUT"} {
      set driver [term_xy $iterm]
    } elseif {[$iterm getIoType] eq "INPUT"} {
      lappend loads $iterm
    }
  }
  if {[llength $loads] <= $limit} {
    return
  }

  # loads by distance from the driver, the nearest ones kept on the net
  lassign $driver driver_x driver_y
  set ranked {}
  foreach iterm $loads {
    lassign [term_xy $iterm] x y
    lappend ranked [list [expr {abs($x - $driver_x) + abs($y - $driver_y)}] $iterm]
  }
  set ranked [lsort -real -index 0 $ranked]
  set moved [lrange $ranked [expr {$limit - 1}] end]

  set name [$net getName]
  set master [[ord::get_db] findMaster sg13g2_buf_1]
  set buffer [odb::dbInst_create $block $master "clock_split_$name"]
  set branch [odb::dbNet_create $block "clock_split_${name}_net"]
  [$buffer findITerm A] connect $net
  [$buffer findITerm X] connect $branch
  set sum_x 0
  set sum_y 0
  foreach entry $moved {
    set iterm [lindex $entry 1]
    $iterm disconnect
    $iterm connect $branch
    lassign [term_xy $iterm] x y
    incr sum_x $x
    incr sum_y $y
  }
  set count [llength $moved]
  $buffer setLocation [expr {$sum_x / $count}] [expr {$sum_y / $count}]
  $buffer setPlacementStatus PLACED
  puts "clock net $name: [expr {[llength $loads] - $count}] loads kept, $count behind [$buffer getName]"
}

set block [ord::get_db_block]
set clock_nets [concat [get_nets rdy] [get_nets -of_objects [all_registers -clock_pins]]]
set done {}
foreach net $clock_nets {
  set name [get_full_name $net]
  if {[lsearch -exact $done $name] < 0} {
    lappend done $name
    split_clock_net $block [$block findNet $name] 8
  }
}
global_connect

# The stock step calls the tree builder unconditionally, so it is replaced
# by a step that only propagates the clocks.
rename clock_tree_synthesis {}
proc clock_tree_synthesis {args} {
  set_propagated_clock [all_clocks]
}
