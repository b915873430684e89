set lib_dir $::env(CELL_LIB_DIR)
set build   $::env(RTL_BUILD)
set period  10.0
set script  [file normalize [info script]]
set corners {slow typ fast slowhigh}
set root    [file dirname [file dirname $script]]

# the synthesised netlist by default, the routed one with its parasitics
# from make routed
set netlist $build/sar_logic_synth.v
set spef    {}
set include $build/sar_delays.inc
set source  "make delays"
if {[info exists ::env(SAR_NETLIST)]} {
  set netlist $::env(SAR_NETLIST)
  set spef    $::env(SAR_SPEF)
  set source  "make routed"
}
if {[info exists ::env(SAR_DELAYS)]} {
  set include $::env(SAR_DELAYS)
}

# controls of each step, as rtl/sar_logic.sv assigns them
set step_ports {
  1 {ctrl_p[0] ctrl_p[2] ctrl_n[0] ctrl_n[2]}
  2 {ctrl_p[1] ctrl_p[3] ctrl_n[1] ctrl_n[3]}
  3 {ctrl_p[4] ctrl_p[5] ctrl_n[4] ctrl_n[5]}
  4 {ctrl_p[6] ctrl_p[7] ctrl_n[6] ctrl_n[7]}
  5 {ctrl_p[8] ctrl_p[9] ctrl_n[8] ctrl_n[9]}
  6 {ctrl_p[10] ctrl_p[11] ctrl_n[10] ctrl_n[11]}
  7 {ctrl_p[12] ctrl_p[13] ctrl_n[12] ctrl_n[13]}
  8 {ctrl_p[14] ctrl_p[15] ctrl_n[14] ctrl_n[15]}
  9 {ctrl_p[16] ctrl_p[17]}
}

# Each control is a cross-coupled nand2 latch, a combinational loop that
# OpenSTA cuts where its search first closes it, whatever arcs are disabled,
# and it gives the cut arc no delay. So the register is timed in three
# sessions of this script. In the set view the clears are moved to a port of
# their own, so that the cut falls on the set side's feedback pin and rdy is
# timed through the set gate, the set side and the clear side. In the clear
# view the loops are cut on the clear side's feedback pin, which times the
# clears and ack's reset. The clock view has rdy as a propagated clock for
# the flag and code latches, with the set view's cuts.
if {![info exists ::env(SAR_DELAYS_VIEW)]} {
  set found [dict create]
  foreach view {set clear clock} {
    set ::env(SAR_DELAYS_VIEW) $view
    if {[catch {exec sta -no_init -exit $script 2>@1} text]} {
      error "the $view view failed:\n$text"
    }
    foreach line [split $text "\n"] {
      if {[regexp {^figure (\S+) (\S+) (\S+)$} $line -> name corner value]} {
        if {[dict exists $found $name $corner]} {
          error "$name at $corner given twice"
        }
        dict set found $name $corner $value
      } elseif {[string match {*Error*} $line]} {
        error "the $view view reported: $line"
      }
    }
  }
  unset ::env(SAR_DELAYS_VIEW)

  proc figure {name corner} {
    if {![dict exists $::found $name $corner]} {
      error "no $name at $corner"
    }
    return [dict get $::found $name $corner]
  }

  # delays, q setup and hold
  set lines {}
  foreach corner $corners {
    set params {}
    set dac 0.0
    foreach step [dict keys $step_ports] {
      set dac [expr {max($dac, [figure step${step}_late $corner])}]
    }
    dict set params tck_dac $dac
    dict set params tck_long [figure long $corner]
    dict set params tck_code [expr {max([figure done $corner], [figure code $corner])}]
    dict set params tck [expr {max($dac, [figure long $corner], [dict get $params tck_code])}]
    dict set params tck_ack [expr {max([figure ack_rise_late $corner], [figure ack_fall_late $corner])}]
    dict set params tmin_ack [expr {min([figure ack_rise_early $corner], [figure ack_fall_early $corner])}]
    dict set params tclr [figure clear $corner]
    dict set params tsu [figure setup $corner]
    dict set params th [figure hold $corner]

    set words {}
    dict for {name value} $params {
      lappend words [format "sar_%s_%s=%.4fn" $name $corner $value]
    }
    lappend lines ".param [join $words { }]"
    puts [format "%-4s rdy to output %.3f ns (dac %.3f, long %.3f, code %.3f), smp/pd to output %.3f ns" \
      $corner [dict get $params tck] $dac [dict get $params tck_long] [dict get $params tck_code] \
      [dict get $params tclr]]
    puts [format "%-4s rdy to ack %.3f ns latest, %.3f ns earliest" \
      $corner [dict get $params tck_ack] [dict get $params tmin_ack]]
    puts [format "%-4s q setup %.3f ns before rdy rises, q hold %.3f ns after rdy falls" \
      $corner [dict get $params tsu] [dict get $params th]]
    puts [format "%-4s rdy to DONE %.3f ns, to D %.3f ns, D before DONE by %.3f ns at least" \
      $corner [figure done $corner] [figure code $corner] [expr {[figure done_early $corner] - [figure code $corner]}]]
  }

  # ack against the controls of its own step, its earliest edge through the
  # step's own gate against their latest one
  foreach corner $corners {
    set words {}
    set least $period
    foreach step [dict keys $step_ports] {
      set lead [expr {[figure ack_step${step}_early $corner] - [figure step${step}_late $corner]}]
      set least [expr {min($least, $lead)}]
      lappend words [format "%d %.3f" $step $lead]
    }
    puts [format "%-4s ack after the controls by %.3f ns at least (step and margin: %s)" \
      $corner $least [join $words {, }]]
    set words {}
    foreach step [dict keys $step_ports] {
      lappend words [format "%d %.3f" $step [figure ack_step${step}_late $corner]]
    }
    puts [format "%-4s ack latest by step: %s" $corner [join $words {, }]]
  }

  # The gate enables come from the flags, which open as rdy falls. The latest
  # enable gives the shortest low time of rdy, and the earliest is how long
  # after rdy has fallen at the gates the enables start to move.
  foreach corner $corners {
    set low [expr {[figure enable_late $corner] - $period / 2 - [figure rdy_rise_early $corner]}]
    set margin [expr {[figure enable_early $corner] - $period / 2 - [figure rdy_fall_late $corner]}]
    puts [format "%-4s rdy low for at least %.3f ns, gate enable hold margin %.3f ns" $corner $low $margin]
  }

  foreach corner $corners {
    puts [format "%-4s latch hold margin %.3f ns" $corner [figure latch_hold $corner]]
  }

  foreach corner $corners {
    set close [figure code_close $corner]
    set clear [figure code_clear $corner]
    set race [expr {$clear - $close}]
    puts [format "%-4s code latches close %.3f ns after smp, bits clear at %.3f ns, margin %.3f ns" \
      $corner $close $clear $race]
    if {$race <= 0} {
      error "smp clears the bits before the code latches close"
    }
  }

  set loads {}
  foreach port {q rdy smp pd} {
    lappend loads [format "sar_cin_%s=%.2ff" $port [figure cin_$port typ]]
  }

  set out [open $include.new w]
  if {$spef eq {}} {
    puts $out "* generated by flow/sar_logic_delays.tcl ($source), OpenSTA on $netlist"
  } else {
    puts $out "* generated by flow/sar_logic_delays.tcl ($source), OpenSTA on the routed netlist $netlist with $spef"
  }
  foreach line $lines {
    puts $out $line
  }
  foreach name {tck tck_dac tck_long tck_code tck_ack tmin_ack tclr tsu th} {
    puts $out ".param sar_$name={liberty_corner < -1.5 ? sar_${name}_slowhigh : (liberty_corner < 0 ? sar_${name}_slow : (liberty_corner > 0 ? sar_${name}_fast : sar_${name}_typ))}"
  }
  puts $out ".param [join $loads { }]"
  close $out
  file rename -force $include.new $include
  exit 0
}

set view $::env(SAR_DELAYS_VIEW)
define_corners {*}$corners
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner typ  $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner slowhigh $lib_dir/sg13g2_stdcell_slow_1p35V_125C.lib
read_verilog $netlist
link_design sar_logic

proc name_of {object} {
  return [get_full_name $object]
}

proc output_of {cell} {
  return [get_pins -of_objects $cell -filter "direction == output"]
}

proc inputs_of {cell} {
  return [get_pins -of_objects $cell -filter "direction == input"]
}

# the resizer's fan-out buffers include the kit's delay cells
proc is_buffer {cell} {
  set master [get_property $cell ref_name]
  return [expr {[string match sg13g2_buf_* $master] || [string match sg13g2_dlygate* $master]}]
}

# loads of a net, through the buffers that the routed netlist adds
proc loads_through_buffers {net} {
  set loads {}
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {[is_buffer $cell]} {
      lappend loads {*}[loads_through_buffers [get_nets -of_objects [output_of $cell]]]
    } else {
      lappend loads $pin
    }
  }
  return $loads
}

proc driver_through_buffers {net} {
  set driver [get_pins -of_objects $net -filter "direction == output"]
  if {[llength $driver] == 1} {
    set cell [get_cells -of_objects $driver]
    if {[is_buffer $cell]} {
      return [driver_through_buffers [get_nets -of_objects [get_pins [name_of $cell]/A]]]
    }
    return [name_of $driver]
  }
  set ports [get_ports -quiet [name_of $net]]
  if {[llength $ports] == 1} {
    return [name_of $ports]
  }
  return {}
}

proc other_inputs {cell pin} {
  set others {}
  foreach other [inputs_of $cell] {
    if {[name_of $other] ne [name_of $pin]} {
      lappend others $other
    }
  }
  return $others
}

# q and its inverse, at the set gates' data pins
set q_sources [list q]
foreach pin [loads_through_buffers [get_nets q]] {
  set cell [get_cells -of_objects $pin]
  if {[string match sg13g2_inv_* [get_property $cell ref_name]]} {
    lappend q_sources [name_of [output_of $cell]]
  }
}

# gates on rdy: ten decision gates, each clocking its flag latch, three gates
# of the code latches, the set gates of the bit pairs, which take q or its
# inverse, and the three gates of ack
set decision_gates {}
set code_gates {}
set set_gates {}
set toggle_gates {}
foreach pin [loads_through_buffers [get_nets rdy]] {
  set cell [get_cells -of_objects $pin]
  set master [get_property $cell ref_name]
  set gated [get_nets -of_objects [output_of $cell]]
  if {[string match sg13g2_inv_* $master]} {
    foreach load [get_pins -of_objects $gated -filter "direction == input"] {
      set gate [get_cells -of_objects $load]
      if {![string match sg13g2_nor2_* [get_property $gate ref_name]]} {
        error "rdy inverted drives [name_of $load], not a gate of the code latches"
      }
      lappend code_gates [list $gate $load]
    }
  } elseif {[string match sg13g2_nand3_* $master]} {
    set from_q 0
    foreach other [other_inputs $cell $pin] {
      if {[driver_through_buffers [get_nets -of_objects $other]] in $q_sources} {
        set from_q 1
      }
    }
    if {$from_q} {
      lappend set_gates [list $cell $pin]
    } else {
      lappend toggle_gates [list $cell $pin]
    }
  } elseif {![string match sg13g2_nand2_* $master]} {
    error "rdy drives [name_of $pin], not a gate"
  } elseif {[llength [get_pins -quiet -of_objects $gated -filter "lib_pin_name == GATE"]] > 0} {
    lappend decision_gates [list $cell $pin]
  } else {
    error "rdy drives [name_of $pin], a nand2 that gates no latch"
  }
}
if {[llength $decision_gates] != 10 || [llength $code_gates] != 3 || [llength $set_gates] != 18 ||
    [llength $toggle_gates] != 3} {
  error "found [llength $decision_gates] decision gates, [llength $code_gates] code gates,\
    [llength $set_gates] set gates and [llength $toggle_gates] ack gates on rdy, not 10, 3, 18 and 3"
}

# latches, each a pair of nand gates that drive an input of each other,
# through the buffers that the routed netlist adds
set halves [dict create]
foreach cell [get_cells -filter "ref_name =~ sg13g2_nand*"] {
  foreach pin [loads_through_buffers [get_nets -of_objects [output_of $cell]]] {
    set other [get_cells -of_objects $pin]
    if {[string match sg13g2_nand* [get_property $other ref_name]]} {
      foreach back [loads_through_buffers [get_nets -of_objects [output_of $other]]] {
        if {[name_of [get_cells -of_objects $back]] eq [name_of $cell]} {
          dict set halves [name_of $cell] $back
        }
      }
    }
  }
}

# The clear side of a latch is the half that the common clear reaches, which
# is the source that most of the halves share.
set sources [dict create]
dict for {half feedback} $halves {
  foreach pin [other_inputs [get_cells $half] $feedback] {
    dict incr sources [driver_through_buffers [get_nets -of_objects $pin]]
  }
}
set clear_source {}
set most 0
dict for {source count} $sources {
  if {$count > $most} {
    set most $count
    set clear_source $source
  }
}
set toggle_outputs {}
foreach gate $toggle_gates {
  lappend toggle_outputs [name_of [output_of [lindex $gate 0]]]
}
set set_feedback {}
set clear_feedback {}
set clear_pins {}
set toggle_feedback {}
dict for {half feedback} $halves {
  foreach pin [other_inputs [get_cells $half] $feedback] {
    if {[driver_through_buffers [get_nets -of_objects $pin]] in $toggle_outputs} {
      lappend toggle_feedback [name_of $feedback]
    }
  }
  set cleared {}
  foreach pin [other_inputs [get_cells $half] $feedback] {
    if {[driver_through_buffers [get_nets -of_objects $pin]] eq $clear_source} {
      lappend cleared $pin
    }
  }
  if {[llength $cleared] > 0} {
    lappend clear_feedback [name_of $feedback]
    lappend clear_pins {*}$cleared
  } else {
    lappend set_feedback [name_of $feedback]
  }
}
if {[llength $set_feedback] != 19 || [llength $clear_feedback] != 19} {
  error "found [llength $set_feedback] set sides and [llength $clear_feedback] clear sides, not 19"
}

# The port copies of each set side take its inputs outside the loop. In the
# set and clock views the arc from the fed-back pin of a copy is cut, as the
# loop is cut at its set side, since a set copy is high before that pin falls.
set copy_feedback {}
foreach pin $set_feedback {
  set half [get_cells -of_objects [get_pins $pin]]
  set inputs {}
  foreach input [inputs_of $half] {
    lappend inputs [name_of [get_nets -of_objects $input]]
  }
  set inputs [lsort $inputs]
  set feedback_net [name_of [get_nets -of_objects [get_pins $pin]]]
  foreach load [get_pins -of_objects [get_nets $feedback_net] -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    if {[name_of $cell] eq [name_of $half] || [dict exists $halves [name_of $cell]]} {
      continue
    }
    set others {}
    foreach input [inputs_of $cell] {
      lappend others [name_of [get_nets -of_objects $input]]
    }
    if {[lsort $others] eq $inputs} {
      lappend copy_feedback $load
    }
  }
}
if {[llength $copy_feedback] != 30} {
  error "found [llength $copy_feedback] port copies of the set sides, not 30"
}

# ack's gates, named by their role, the set gates of step 1 and of steps 3
# to 9 on the set side of ack's latch and the reset gate reaching its clear
# side through pairs of inverters
set toggle_role [dict create]
foreach gate $toggle_gates {
  set cell [lindex $gate 0]
  if {![regexp {toggle\.(first|odd|even)_gate} [name_of $cell] -> role]} {
    error "ack gate [name_of $cell] has no role in its name"
  }
  if {[dict exists $toggle_role $role]} {
    error "two ack gates found for the $role steps"
  }
  set net [get_nets -of_objects [output_of $cell]]
  set stages 0
  while {$role eq "even"} {
    set load [get_pins -of_objects $net -filter "direction == input"]
    set inverter [get_cells -of_objects $load]
    if {[llength $load] != 1 || ![string match sg13g2_inv_* [get_property $inverter ref_name]]} {
      break
    }
    set net [get_nets -of_objects [output_of $inverter]]
    incr stages
  }
  if {$role eq "even" && ($stages == 0 || $stages % 2 != 0)} {
    error "ack's reset gate [name_of $cell] passes $stages inverters, not a pair or more"
  }
  set side {}
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set other [name_of [get_cells -of_objects $load]]
    if {[dict exists $halves $other]} {
      set side [expr {[name_of [dict get $halves $other]] in $clear_feedback ? "clear" : "set"}]
    }
  }
  if {$side ne [expr {$role eq "even" ? "clear" : "set"}]} {
    error "ack's $role gate [name_of $cell] reaches the [expr {$side eq {} ? "no" : $side}] side of a latch"
  }
  dict set toggle_role $role $cell
}
if {[dict size $toggle_role] != 3} {
  error "found ack gates for [dict keys $toggle_role], not first, odd and even"
}

# moves of the set and clock views
if {$view in {set clock}} {
  foreach pin $copy_feedback {
    set_disable_timing -from [get_property $pin lib_pin_name] -to Y [get_cells -of_objects $pin]
  }
  make_port a_clear input
  make_net a_clear
  connect_pin a_clear [get_ports a_clear]
  foreach pin $clear_pins {
    disconnect_pin [get_nets -of_objects $pin] $pin
    connect_pin a_clear $pin
  }
}

# rdy reaches both halves of ack's latch, so the set and clock views open
# its loop at the set side's fed-back pin themselves, as the clear view does
# below, and time ack's rise through the clear side.
proc open_loop_at {name} {
  set pin [get_pins $name]
  set net [get_nets -of_objects $pin]
  set cell [get_property [get_cells -of_objects $pin] ref_name]
  set lib_pin [get_lib_pins sg13g2_stdcell_typ_1p20V_25C/$cell/[get_property $pin lib_pin_name]]
  disconnect_pin $net $pin
  set_load [get_property $lib_pin capacitance] $net
}
if {$view in {set clock}} {
  if {[llength [lsort -unique $toggle_feedback]] != 1} {
    error "found [llength [lsort -unique $toggle_feedback]] set sides of ack's latch, not 1"
  }
  open_loop_at [lindex $toggle_feedback 0]
}

# OpenSTA closes the loops of the clear view on their set sides too, which
# would cut the clears from the set sides' outputs, so this view opens each
# loop at the clear side's fed-back pin instead and puts that pin's
# capacitance on the net as wire load.
if {$view eq "clear"} {
  foreach name $clear_feedback {
    open_loop_at $name
  }
}
set enable_pins {}
foreach gate [concat $decision_gates $code_gates] {
  lassign $gate cell clock
  lappend enable_pins {*}[other_inputs $cell $clock]
}
if {$spef ne {}} {
  read_spef $spef
}

# The cuts that the view needs, one a latch. Only ack's rise is taken from
# the set view, which any cut of its latch leaves, since rdy reaches both of
# its halves.
sta::redirect_string_begin
report_disabled_edges
set cuts {}
foreach line [split [sta::redirect_string_end] "\n"] {
  if {[regexp {^(\S+) (\S+) \S+ .*loop} $line -> cell pin]} {
    lappend cuts $cell/$pin
  }
}
if {$view eq "clear"} {
  foreach pin [concat $set_feedback $clear_feedback] {
    if {[lsearch -exact $cuts $pin] >= 0} {
      error "the clear view cuts the opened latch at $pin"
    }
  }
} else {
  foreach pin $set_feedback {
    if {[lsearch -exact $cuts $pin] < 0 && $pin ni $toggle_feedback} {
      error "the $view view does not cut the latch loop at $pin"
    }
  }
}

proc say {name corner value} {
  puts [format "figure %s %s %.5f" $name $corner $value]
}

proc arrival {corner delay args} {
  set path [find_timing_paths -corner $corner -path_delay $delay -unconstrained {*}$args]
  if {[llength $path] != 1} {
    error "no $delay path [join $args]"
  }
  return [expr {[$path data_arrival_time] * 1e9}]
}

# arrival at an inner pin, read from the worst path through it
proc arrival_at {corner delay pin edge args} {
  set path [find_timing_paths -corner $corner -path_delay $delay -unconstrained {*}$args \
    -${edge}_through $pin]
  if {[llength $path] == 1} {
    foreach point [get_property $path points] {
      if {[name_of [get_property $point pin]] eq [name_of $pin]} {
        return [get_property $point arrival]
      }
    }
  }
  error "no $delay path through [name_of $pin] [join $args]"
}

proc reaches {corner pin args} {
  return [expr {[llength [find_timing_paths -corner $corner -unconstrained {*}$args -through $pin]] == 1}]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Gate width on each pin of a subcircuit, in um, from the first stage that
# the pin drives. A device with the pin on its drain or source, the pass gate
# of a latch, counts with its width as well, for its channel.
proc gate_widths {path subckt} {
  set widths [dict create]
  set inside 0
  set file [open $path]
  foreach line [split [read $file] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
      set inside [expr {[lindex $words 1] eq $subckt}]
      foreach pin [lrange $words 2 end] {
        dict set widths $pin 0.0
      }
    } elseif {$inside && [string match -nocase x* [lindex $words 0]] && [lsearch -glob $words sg13_lv_?mos] == 5} {
      if {![regexp {\mw=([0-9.]+)([un])} $line -> width unit]} {
        error "no width in $path: $line"
      }
      if {$unit eq "n"} {
        set width [expr {$width / 1000.0}]
      }
      foreach node [lsort -unique [lrange $words 1 3]] {
        if {[dict exists $widths $node]} {
          dict set widths $node [expr {[dict get $widths $node] + $width}]
        }
      }
    } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
      break
    }
  }
  close $file
  if {[dict size $widths] == 0} {
    error "no subcircuit $subckt in $path"
  }
  return $widths
}

proc width_of {widths pin source} {
  if {![dict exists $widths $pin] || [dict get $widths $pin] <= 0.0} {
    error "no gate on pin $pin of $source"
  }
  return [dict get $widths $pin]
}

# Output loads. Each pin carries the gates of the stage it drives at the
# capacitance per um of gate width of the kit's sg13g2_inv_1 in the typical
# Liberty view, plus an estimated wire of 50 um, the register's own height, at
# the platform's signal wire capacitance, until the converter is laid out.
# OpenSTA takes one load for all views. ack is loaded like the most loaded
# control, and D and DONE carry the benches' output loads.
set controls {a8 a7 b8 b7 up6 dn6 up5 dn5 up4 dn4 up3 dn3 up2 dn2 upa1 dna1 upb1 dnb1}
set wire_length 50.0
set inverter [gate_widths $lib_dir/../spice/sg13g2_stdcell.spice sg13g2_inv_1]
set inverter_width [expr {[width_of $inverter A sg13g2_inv_1]}]
regexp {set_wire_rc -signal -resistance \S+ -capacitance (\S+)} \
  [exec cat $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl] -> wire_per_um
if {![info exists wire_per_um]} {
  error "no signal wire capacitance in the platform's setRC.tcl"
}
set wire [expr {$wire_length * $wire_per_um}]
set dac_path $root/circuits/cdac.spice
if {[info exists ::env(SAR_CDAC)]} {
  set dac_path $::env(SAR_CDAC)
}
set dac [gate_widths $dac_path cdac]
set clockgen [gate_widths $root/circuits/clockgen.spice clockgen]
set bench_loads [dict create]
foreach line [split [exec cat $root/benches/harness.inc] "\n"] {
  if {[regexp {^c\S+ (d[0-9]|done) 0 ([0-9.]+)f$} $line -> pin value]} {
    dict set bench_loads $pin [expr {$value / 1000.0}]
  }
}
foreach pin {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 done} {
  if {![dict exists $bench_loads $pin]} {
    error "no load on $pin in benches/harness.inc"
  }
}
set per_um [expr {[get_property [get_lib_pins sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_1/A] capacitance] \
  / $inverter_width}]
set port_loads [dict create]
set most 0.0
foreach index [lsearch -all $controls *] {
  set load [expr {[width_of $dac [lindex $controls $index] cdac] * $per_um + $wire}]
  dict set port_loads "ctrl_p\[$index\]" $load
  dict set port_loads "ctrl_n\[$index\]" $load
  set most [expr {max($most, $load)}]
}
dict set port_loads ack $most
dict set port_loads long_settle [expr {[width_of $clockgen long clockgen] * $per_um + $wire}]
dict set port_loads done [expr {[width_of $clockgen done clockgen] * $per_um + $wire}]
dict set port_loads dready [expr {[dict get $bench_loads done] + $wire}]
for {set index 0} {$index < 10} {incr index} {
  dict set port_loads "d\[$index\]" [expr {[dict get $bench_loads d$index] + $wire}]
}
dict for {port load} $port_loads {
  set_load $load [get_ports $port]
}
if {$view eq "set"} {
  foreach pin {ack done long} {
    puts [format "clockgen's %s pin drives %.2f um of gate" $pin [dict get $clockgen $pin]]
  }
  dict for {port load} $port_loads {
    puts [format "load %s %.2f fF" $port [expr {$load * 1000.0}]]
  }
}
if {[llength [all_outputs]] != [dict size $port_loads]} {
  error "[dict size $port_loads] output loads for [llength [all_outputs]] outputs"
}

if {$view in {set clear}} {
  # rdy and the clears as data from a virtual clock
  create_clock -name launch -period $period
  set_input_delay 0 -clock launch [all_inputs]
} else {
  # The enable arcs of the decision gates are cut too, so that the clock does
  # not run round a flag loop.
  foreach pin $enable_pins {
    set_disable_timing -from [get_property $pin lib_pin_name] -to Y [get_cells -of_objects $pin]
  }
  create_clock -name rdy -period $period [get_ports rdy]
  set_propagated_clock [all_clocks]
  # A falling rdy only releases the set gates and leaves the latches alone
  set set_clocks {}
  foreach gate [concat $set_gates $toggle_gates] {
    set_sense -type clock -stop_propagation -clocks [get_clocks rdy] [lindex $gate 1]
    lappend set_clocks [lindex $gate 1]
  }
  set_false_path -fall_from [get_clocks rdy] -through $set_clocks
  set_input_delay 0 -clock rdy [get_ports {q smp pd a_clear}]
  set_output_delay 0 -clock rdy [all_outputs]
}

if {$view eq "set"} {
  foreach corner $corners {
    # rdy rising to each control, its one edge through the unate gates
    dict for {step ports} $step_ports {
      set late 0.0
      foreach port $ports {
        set late [expr {max($late, [arrival $corner max -rise_from [get_ports rdy] -to [get_ports $port]])}]
      }
      say step${step}_late $corner $late
    }
    say long $corner [arrival $corner max -rise_from [get_ports rdy] -to [get_ports long_settle]]
    say ack_rise_late $corner [arrival $corner max -rise_from [get_ports rdy] -rise_to [get_ports ack]]
    say ack_rise_early $corner [arrival $corner min -rise_from [get_ports rdy] -rise_to [get_ports ack]]
    foreach step {1 3 5 7 9} {
      set gate [dict get $toggle_role [expr {$step == 1 ? "first" : "odd"}]]
      say ack_step${step}_early $corner [arrival $corner min -rise_from [get_ports rdy] \
        -through [output_of $gate] -rise_to [get_ports ack]]
      say ack_step${step}_late $corner [arrival $corner max -rise_from [get_ports rdy] \
        -through [output_of $gate] -rise_to [get_ports ack]]
    }

    # q must reach each set gate before rdy does, and hold until rdy has
    # fallen there
    set setup -$period
    set hold -$period
    set rise_early $period
    set fall_late 0.0
    foreach gate $set_gates {
      lassign $gate cell clock
      set rise [arrival_at $corner min $clock rise -rise_from [get_ports rdy]]
      set fall [arrival_at $corner max $clock fall -fall_from [get_ports rdy]]
      foreach data [other_inputs $cell $clock] {
        if {[reaches $corner $data -from [get_ports q]]} {
          foreach edge {rise fall} {
            set setup [expr {max($setup, [arrival_at $corner max $data $edge -from [get_ports q]] - $rise)}]
            set hold [expr {max($hold, $fall - [arrival_at $corner min $data $edge -from [get_ports q]])}]
          }
        }
      }
    }
    say setup $corner $setup
    say hold $corner $hold

    # rdy at every gate, for the enables
    foreach gate [concat $decision_gates $set_gates $toggle_gates] {
      lassign $gate cell clock
      set rise_early [expr {min($rise_early, [arrival_at $corner min $clock rise -rise_from [get_ports rdy]])}]
      set fall_late [expr {max($fall_late, [arrival_at $corner max $clock fall -fall_from [get_ports rdy]])}]
    }
    say rdy_rise_early $corner $rise_early
    say rdy_fall_late $corner $fall_late

    # input pin loads, with the wires of the routed netlist
    foreach port {q rdy smp pd} {
      set load 0.0
      set net [get_nets $port]
      foreach pin [get_pins -of_objects $net] {
        set cell [get_property [get_cells -of_objects $pin] ref_name]
        set lib_pin [lindex [get_lib_pins $cell/[get_property $pin lib_pin_name]] 0]
        set load [expr {$load + [get_property $lib_pin capacitance]}]
      }
      if {$spef ne {}} {
        set load [expr {$load + [$net wire_capacitance [sta::find_scene $corner] max] * 1e12}]
      }
      say cin_$port $corner [expr {$load * 1000.0}]
    }
  }
}

if {$view eq "clear"} {
  # code latches, the ten that drive D
  set code_cells {}
  foreach cell [get_cells -filter "ref_name =~ sg13g2_dlhrq_*"] {
    if {[regexp {^d\[[0-9]\]$} [name_of [get_nets -of_objects [get_pins [name_of $cell]/Q]]]]} {
      lappend code_cells $cell
    }
  }
  if {[llength $code_cells] != 10} {
    error "found [llength $code_cells] code latches, not 10"
  }

  # smp closes the code latches through the block input of their gates,
  # whichever input of a nor moves first
  set block_pins {}
  foreach gate $code_gates {
    lappend block_pins {*}[other_inputs {*}$gate]
  }

  foreach corner $corners {
    set clear 0.0
    foreach port {smp pd} {
      foreach output [concat [get_ports {ctrl_p* ctrl_n* ack long_settle done dready}]] {
        if {[llength [find_timing_paths -corner $corner -unconstrained -from [get_ports $port] -to $output]] == 1} {
          set clear [expr {max($clear, [arrival $corner max -from [get_ports $port] -to $output])}]
        }
      }
    }
    say clear $corner $clear
    say ack_fall_late $corner [arrival $corner max -rise_from [get_ports rdy] -fall_to [get_ports ack]]
    say ack_fall_early $corner [arrival $corner min -rise_from [get_ports rdy] -fall_to [get_ports ack]]
    foreach step {2 4 6 8} {
      say ack_step${step}_early $corner [arrival $corner min -rise_from [get_ports rdy] \
        -through [output_of [dict get $toggle_role even]] -fall_to [get_ports ack]]
      say ack_step${step}_late $corner [arrival $corner max -rise_from [get_ports rdy] \
        -through [output_of [dict get $toggle_role even]] -fall_to [get_ports ack]]
    }

    # smp closes the code latches while it clears the bits at their inputs
    set close 0.0
    set bits $period
    foreach cell $code_cells {
      set close [expr {max($close, [arrival_at $corner max [get_pins [name_of $cell]/GATE] fall \
        -rise_from [get_ports smp] -through $block_pins])}]
      set data [get_pins [name_of $cell]/D]
      if {[reaches $corner $data -rise_from [get_ports smp]]} {
        foreach edge {rise fall} {
          if {[reaches $corner $data -rise_from [get_ports smp] -${edge}_through $data]} {
            set bits [expr {min($bits, [arrival_at $corner min $data $edge -rise_from [get_ports smp]])}]
          }
        }
      }
    }
    if {$bits >= $period} {
      error "no path from smp to the code latches"
    }
    say code_close $corner $close
    say code_clear $corner $bits
  }
}

if {$view eq "clock"} {
  set code [get_ports {d[*]}]
  set enables $enable_pins
  foreach gate [concat $set_gates $toggle_gates] {
    lassign $gate cell clock
    lappend enables {*}[other_inputs $cell $clock]
  }
  set flags [all_registers -clock_pins]
  foreach corner $corners {
    say code $corner [arrival $corner max -from $flags -to $code]
    say done $corner [arrival $corner max -from $flags -rise_to [get_ports {done dready}]]
    say done_early $corner [arrival $corner min -from $flags -rise_to [get_ports dready]]

    set late 0.0
    set early $period
    foreach pin $enables {
      if {[reaches $corner $pin -from $flags]} {
        foreach edge {rise fall} {
          set late [expr {max($late, [arrival_at $corner max $pin $edge -from $flags])}]
          set early [expr {min($early, [arrival_at $corner min $pin $edge -from $flags])}]
        }
      }
    }
    say enable_late $corner $late
    say enable_early $corner $early

    # A flag latch closes as its gated clock falls, while the bit pair at its
    # input moves two gates later, and the code latches close as rdy falls.
    # The hold margin is the least of these races.
    # The clears are released 10 ns after the last rdy, which the flow's
    # constraints check, so their paths are left out here.
    set paths [find_timing_paths -corner $corner -path_delay min -group_path_count 1000 \
      -endpoint_path_count 20 -to [all_registers -level_sensitive -data_pins]]
    set slack $period
    foreach path $paths {
      if {[name_of [get_property $path startpoint]] ni {smp pd a_clear}} {
        set slack [expr {min($slack, [get_property $path slack])}]
      }
    }
    if {$slack >= $period} {
      error "no hold path to the latches"
    }
    say latch_hold $corner $slack
  }
}
