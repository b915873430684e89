# Timing of q, rdy and the decision cycle from the timing bench on the
# extracted comparator, CI run of commit 1983762: q_lead_min_ns and
# settle_short_min_ns as printed, and from its waveforms the shortest
# decision cycle, the shortest low phase of rdy and the earliest first
# comparator clock after sampling. The slow figures are the lesser of
# slow_cold and slow_hot, the fast ones fast_hot's.
set comparator {
  slow {period 2.111 low 1.302 q_lead 0.2926 settle 1.4987 first_clock 1.371}
  fast {period 0.920 low 0.602 q_lead 0.1198 settle 0.6613 first_clock 0.659}
}

# With both Liberty corners in one session, as in the flow, the cycle and the
# setup figures are the slow corner's and the hold figure the fast one's.
# SAR_CORNER picks a single corner for sign-off with one corner loaded.
if {[info exists ::env(SAR_CORNER)]} {
  set late [dict get $comparator $::env(SAR_CORNER)]
  set early $late
} else {
  set late [dict get $comparator slow]
  set early [dict get $comparator fast]
}
set period [dict get $late period]

# rdy and the gated clocks
create_clock -name rdy -period $period -waveform [list 0 [expr {$period - [dict get $late low]}]] \
  [get_ports rdy]

# Each gated clock is one nand of rdy and the decision's enable, or one nor
# of rdy inverted and the code latches' block, found through rdy's buffers.
# The set gates of the bit pairs and of ack pass rdy on as data. A
# combinational clock on each gate's output keeps OpenSTA from tracing the
# clock through the enable's latch.
proc rdy_gates {} {
  set gates {}
  set nets [get_nets rdy]
  while {[llength $nets] > 0} {
    set next {}
    foreach net $nets {
      foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        set master [get_property $cell ref_name]
        set output [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
        if {[string match sg13g2_nand2_* $master] || [string match sg13g2_nor2_* $master]} {
          set enable [get_pins -of_objects $cell -filter "direction == input && lib_pin_name != [get_property $pin lib_pin_name]"]
          lappend gates [list $cell $pin $enable [string match sg13g2_nand2_* $master]]
        } elseif {[string match sg13g2_buf_* $master] || [string match sg13g2_inv_* $master]} {
          lappend next $output
        } elseif {![string match sg13g2_nand3_* $master]} {
          error "rdy reaches [get_full_name $pin] of $master"
        }
      }
    }
    set nets $next
  }
  if {[llength $gates] != 13} {
    error "rdy reaches [llength $gates] gates, 13 expected"
  }
  return $gates
}

set index 0
foreach gate [rdy_gates] {
  lassign $gate cell clock enable inverted
  incr index
  set sense [expr {$inverted ? "-invert" : ""}]
  create_generated_clock -name gated$index -combinational {*}$sense -source [get_ports rdy] \
    [get_pins -of_objects $cell -filter "direction == output"]
}

# The flag latch of each decision closes a loop through its own gate's
# enable pin, as done does through the tenth flag. The enable arcs are cut,
# so that OpenSTA does not break a loop at a clock pin, and the clock gating
# check they carried is set again as a data check: each enable moves after
# rdy falls and settles before it rises. A data check takes a zero-cycle
# relation, so the multicycle paths move its setup to the next rise of rdy
# and its hold to the fall the enable follows. The code gates see rdy
# inverted, so their edges are the other way round.
foreach gate [rdy_gates] {
  lassign $gate cell clock enable inverted
  set rise [expr {$inverted ? "-rise_from" : "-fall_from"}]
  set fall [expr {$inverted ? "-fall_from" : "-rise_from"}]
  set_disable_timing -from [get_property $enable lib_pin_name] -to Y $cell
  set_data_check $rise $clock -to $enable -setup 0
  set_data_check $fall $clock -to $enable -hold 0
  set_multicycle_path -setup 1 -to $enable
  set_multicycle_path -hold -1 -to $enable
}

# The set gates of the bit pairs and of ack pass rdy on to the latches as
# data. Their other inputs, the enable, q or its inverse and clear_n, are
# checked against rdy at the gate like the enables above, and their arcs are
# cut, since rdy blocks them while they move.
proc set_gates {} {
  set gates {}
  set nets [get_nets rdy]
  while {[llength $nets] > 0} {
    set next {}
    foreach net $nets {
      foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        set master [get_property $cell ref_name]
        if {[string match sg13g2_nand3_* $master]} {
          lappend gates [list $cell $pin]
        } elseif {[string match sg13g2_buf_* $master]} {
          lappend next [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
        }
      }
    }
    set nets $next
  }
  if {[llength $gates] != 21} {
    error "rdy reaches [llength $gates] set gates, 21 expected"
  }
  return $gates
}

# rdy stops as a clock at these gates, and goes on from them as data. A
# falling rdy only releases the set gates and leaves the latches alone.
set_input_delay 0 -clock rdy [get_ports rdy]
set set_clocks {}
foreach gate [set_gates] {
  lassign $gate cell clock
  set_sense -type clock -stop_propagation -clocks [get_clocks rdy] $clock
  lappend set_clocks $clock
  foreach data [get_pins -of_objects $cell -filter "direction == input && lib_pin_name != [get_property $clock lib_pin_name]"] {
    set_disable_timing -from [get_property $data lib_pin_name] -to Y $cell
    set_data_check -rise_from $clock -to $data -setup 0
    set_data_check -fall_from $clock -to $data -hold 0
    set_multicycle_path -setup 1 -to $data
    set_multicycle_path -hold -1 -to $data
  }
}
set_false_path -fall_from [get_clocks rdy] -through $set_clocks

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers as in make delays, and the largest load that make delays puts on
# a control, 29 fF, on every output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {q smp pd}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rdy]
set_load 0.029 [all_outputs]

# q settles q_lead before rdy rises and holds until the next comparator
# clock, settle after rdy rose
set_input_delay -max [expr {$period - [dict get $late q_lead]}] -clock rdy [get_ports q]
set_input_delay -min [dict get $early settle] -clock rdy [get_ports q]

# The code latch of d0, the only latch that q reaches, opens at the tenth
# rdy and takes the q that settled just before it, a cycle after the rdy
# that the input delay counts from, and passes it on to d0
set_multicycle_path -setup 2 -from [get_ports q] -to [all_registers -level_sensitive]
set_multicycle_path -hold 1 -from [get_ports q] -to [all_registers -level_sensitive]
set code_data [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_dlhrq_*"] -filter "lib_pin_name == D"]
set_multicycle_path -setup 2 -through $code_data -to [get_ports {d[*]}]
set_multicycle_path -hold 1 -through $code_data -to [get_ports {d[*]}]

# smp and pd clear the register between conversions. The clear is released
# at least first_clock ahead of the first rdy, and no sooner than the 10 ns
# of tracking after the last one.
set_input_delay -max [expr {$period - [dict get $late first_clock]}] -clock rdy [get_ports {smp pd}]
set_input_delay -min 10.0 -clock rdy [get_ports {smp pd}]
# The code, done and dready latches open only at the tenth rdy, nine cycles
# after the clear was released
set code_pins [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_dlhrq_*"] -filter "direction == input"]
set_multicycle_path -setup 10 -from [get_ports {smp pd}] -to $code_pins
set_multicycle_path -hold 9 -from [get_ports {smp pd}] -to $code_pins

# The outputs clear during the 10 ns of tracking, which the delays include
# gives as sar_tclr, and are not timed against rdy.
set_false_path -from [get_ports {smp pd}] -to [all_outputs]

# The controls, ack, long and done must settle before the next comparator
# clock, settle after rdy rose. D is read at the falling edge of DONE, after the
# sampling phase, so the code gets a whole cycle of rdy.
set_output_delay -max [expr {$period - [dict get $late settle]}] -clock rdy \
  [get_ports {ctrl_p* ctrl_n* ack long_settle done dready}]
set_output_delay -max 0 -clock rdy [get_ports {d[*]}]
set_output_delay -min 0 -clock rdy [all_outputs]
