set lib_dir $::env(CELL_LIB_DIR)
set build   $::env(RTL_BUILD)
set period  10.0

# the synthesised netlist by default, the routed one with its parasitics
# from make routed
set netlist $build/sar_logic_synth.v
set spef    {}
set include $build/sar_delays.inc
set source  "make delays"
if {[info exists ::env(SAR_NETLIST)]} {
  set netlist $::env(SAR_NETLIST)
  set spef    $::env(SAR_SPEF)
  set include $::env(SAR_DELAYS)
  set source  "make routed"
}

define_corners slow typ fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner typ  $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog $netlist
link_design sar_logic
if {$spef ne {}} {
  read_spef $spef
}

# rdy as the clock, q and the clears timed against it. The gated clocks of
# the decisions are rdy through one nand gate, so they are propagated from it.
create_clock -name rdy -period $period [get_ports rdy]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 0 -clock rdy [get_ports {q smp pd}]
set_output_delay 0 -clock rdy [all_outputs]

# clear to output goes through the flops' reset arcs
set sta_preset_clear_arcs_enabled 1

# loads of a net, through the buffers that the routed netlist adds
proc loads_through_buffers {net} {
  set loads {}
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {[string match sg13g2_buf_* [get_property $cell ref_name]]} {
      set output [get_pins -of_objects $cell -filter "direction == output"]
      lappend loads {*}[loads_through_buffers [get_nets -of_objects $output]]
    } else {
      lappend loads $pin
    }
  }
  return $loads
}

# the gates on rdy, each with one enable pin
set gates {}
set gate_clocks {}
set enables {}
foreach pin [loads_through_buffers [get_nets rdy]] {
  set cell [get_cells -of_objects $pin]
  if {![string match sg13g2_nand2_* [get_property $cell ref_name]]} {
    error "rdy drives [get_full_name $pin], not a gate"
  }
  lappend gates $cell
  lappend gate_clocks $pin
  foreach other [get_pins -of_objects $cell -filter "direction == input"] {
    if {[get_full_name $other] ne [get_full_name $pin]} {
      lappend enables $other
    }
  }
}
if {[llength $gates] != 10 || [llength $enables] != 10} {
  error "found [llength $gates] gates and [llength $enables] enables on rdy, not 10"
}

# Each flag is a latch behind its own gate, whose enable the flag drives, so
# every decision is a loop through its gate. OpenSTA would break some loops at
# a gate and drop that gate's clock gating check, so the arcs from all enables
# are cut here and the enables are timed from their arrivals below.
foreach pin $enables {
  set_disable_timing -from [get_property $pin lib_pin_name] [get_cells -of_objects $pin]
}

proc slack_of {corner delay args} {
  set path [find_timing_paths -corner $corner -path_delay $delay {*}$args]
  return [get_property $path slack]
}

# output classes, each with its own clock path
set classes [dict create \
  dac  [get_ports {ctrl_p* ctrl_n*}] \
  long [get_ports long_settle] \
  code [get_ports {d* done}]]

# The bit pairs take q on rdy's rising edge. The code latch d0 takes q too,
# but closes as rdy falls, long after the decision, while the comparator
# holds q until its next decision, so setup and hold are those of the flops.
set flops [all_registers -clock_pins]
set sampling [all_registers -edge_triggered -data_pins]
set lines {}
foreach corner {slow typ fast} {
  set params {}
  set worst 0.0
  foreach class [dict keys $classes] {
    set delay [expr {$period - [slack_of $corner max -from $flops -to [dict get $classes $class]]}]
    set worst [expr {max($worst, $delay)}]
    dict set params tck_$class $delay
  }
  dict set params tck $worst
  dict set params tclr [expr {$period - [slack_of $corner max -from [get_ports {smp pd}] -to [all_outputs]]}]
  dict set params tsu [expr {$period - [slack_of $corner max -from [get_ports q] -to $sampling]}]
  dict set params th [expr {-[slack_of $corner min -from [get_ports q] -to $sampling]}]

  set words {}
  dict for {name value} $params {
    lappend words [format "sar_%s_%s=%.4fn" $name $corner $value]
  }
  lappend lines ".param [join $words { }]"
  puts [format "%-4s rdy to output %.3f ns (dac %.3f, long %.3f, code %.3f), smp/pd to output %.3f ns" \
    $corner $worst [dict get $params tck_dac] [dict get $params tck_long] [dict get $params tck_code] \
    [dict get $params tclr]]
  puts [format "%-4s q setup %.3f ns, q hold %.3f ns" $corner [dict get $params tsu] [dict get $params th]]
}

# The gate enables come from the flags, which open as rdy falls. The latest
# enable gives the shortest low time of rdy, and the earliest is how long
# after rdy has fallen at the gates the enables start to move. rdy reaches
# the gates through its driver and buffers, and OpenSTA gives that arrival only as
# the bound over the three views, so both figures err to the safe side by the
# spread of the driver delay. smp and pd clear the flags only while rdy is
# low, so they are left out.
proc arrival_of {corner delay args} {
  set path [find_timing_paths -corner $corner -path_delay $delay -unconstrained {*}$args]
  if {[llength $path] != 1} {
    error "no $delay path [join $args]"
  }
  return [expr {[$path data_arrival_time] * 1e9}]
}

set rdy_rise_early $period
set rdy_fall_late 0.0
foreach pin $gate_clocks {
  set rdy_rise_early [expr {min($rdy_rise_early, [get_property $pin arrival_min_rise])}]
  set rdy_fall_late [expr {max($rdy_fall_late, [get_property $pin arrival_max_fall] - $period / 2)}]
}
foreach corner {slow typ fast} {
  set late 0.0
  set early $period
  foreach pin $enables {
    set late [expr {max($late, [arrival_of $corner max -from $flops -to $pin])}]
    set early [expr {min($early, [arrival_of $corner min -from $flops -to $pin])}]
  }
  set low [expr {$late - $period / 2 - $rdy_rise_early}]
  set margin [expr {$early - $period / 2 - $rdy_fall_late}]
  puts [format "%-4s rdy low for at least %.3f ns, gate enable hold margin %.3f ns" $corner $low $margin]
}

# A flag latch closes as its gated clock rises, while the bit pair at its
# input moves a clock to output later, and the code latches close as rdy
# falls. The hold margin is the least of these races.
foreach corner {slow typ fast} {
  set margin [slack_of $corner min -to [all_registers -level_sensitive -data_pins]]
  puts [format "%-4s latch hold margin %.3f ns" $corner $margin]
}

# smp closes the code latches while it clears the bits at their inputs
# Both paths start at smp, which is timed against rdy, so each arrival is
# taken from the rdy edge that launched it.
proc driver_through_buffers {net} {
  set driver [get_pins -of_objects $net -filter "direction == output"]
  set cell [get_cells -of_objects $driver]
  if {[llength $driver] == 1 && [string match sg13g2_buf_* [get_property $cell ref_name]]} {
    return [driver_through_buffers [get_nets -of_objects [get_pins [get_full_name $cell]/A]]]
  }
  return $driver
}

set code_latches {}
set code_gate {}
foreach cell [get_cells -filter "ref_name =~ sg13g2_dlhq_*"] {
  set driver [driver_through_buffers [get_nets -of_objects [get_pins [get_full_name $cell]/GATE]]]
  dict lappend code_latches [get_full_name $driver] $cell
}
dict for {driver cells} $code_latches {
  if {[llength $cells] == 10} {
    set code_gate [get_pins $driver]
    set code_cells $cells
  }
}
if {$code_gate eq ""} {
  error "no gate drives ten code latches"
}
proc since_launch {path} {
  set arrival [expr {[$path data_arrival_time] * 1e9}]
  return [expr {$arrival - $::period * floor($arrival / $::period)}]
}
foreach corner {slow typ fast} {
  set close [since_launch [find_timing_paths -corner $corner -path_delay max -unconstrained \
    -from [get_ports smp] -through $code_gate]]
  set clear $period
  foreach cell $code_cells {
    set path [find_timing_paths -corner $corner -path_delay min -unconstrained \
      -from [get_ports smp] -to [get_pins [get_full_name $cell]/D]]
    if {[llength $path] == 1} {
      set clear [expr {min($clear, [since_launch $path])}]
    }
  }
  if {$clear >= $period} {
    error "no path from smp to the code latches"
  }
  set race [expr {$clear - $close}]
  puts [format "%-4s code latches close %.3f ns after smp, bits clear at %.3f ns, margin %.3f ns" \
    $corner $close $clear $race]
  if {$race <= 0} {
    error "smp clears the bits before the code latches close"
  }
}

# input pin loads at the typical view, with the wires of the routed netlist
set loads {}
foreach port {q rdy smp pd} {
  set load 0.0
  set net [get_nets $port]
  foreach pin [get_pins -of_objects $net] {
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    set lib_pin [lindex [get_lib_pins $cell/[get_property $pin lib_pin_name]] 0]
    set load [expr {$load + [get_property $lib_pin capacitance]}]
  }
  if {$spef ne {}} {
    set load [expr {$load + [$net wire_capacitance [sta::find_scene typ] max] * 1e12}]
  }
  lappend loads [format "sar_cin_%s=%.2ff" $port [expr {$load * 1000.0}]]
}

set out [open $include w]
if {$spef eq {}} {
  puts $out "* generated by flow/sar_logic_delays.tcl ($source), OpenSTA on $netlist"
} else {
  puts $out "* generated by flow/sar_logic_delays.tcl ($source), OpenSTA on $netlist with $spef"
}
foreach line $lines {
  puts $out $line
}
foreach name {tck tck_dac tck_long tck_code tclr tsu th} {
  puts $out ".param sar_$name={liberty_corner < 0 ? sar_${name}_slow : (liberty_corner > 0 ? sar_${name}_fast : sar_${name}_typ)}"
}
puts $out ".param [join $loads { }]"
close $out
