# Ring power at the direct ring's frequency

read_liberty $::env(ELKIN_LIBERTY)
read_verilog $::env(ELKIN_NETLIST)
link_design $::env(ELKIN_TOP)

# Hold each side input by case analysis, with no switching
foreach {port level} $::env(ELKIN_SIDES) {
  set_case_analysis $level [get_ports $port]
  set_power_activity -input_ports [get_ports $port] -density 0 -duty $level
}

# Set two transitions per period on every ring node and fanout copy
set_power_activity -pins [get_pins $::env(ELKIN_DRIVERS)] \
  -density [expr {2.0 * $::env(ELKIN_FREQUENCY_GHZ)}] -duty 0.5

# Find the one arc where OpenSTA breaks the loop
proc loop_break {} {
  set broken {}
  foreach edge [sta::disabled_edges_sorted] {
    if {[sta::edge_disable_reason_verbose $edge] == "loop"} {
      lappend broken [get_full_name [[$edge to] pin]]
    }
  }
  if {[llength $broken] != 1} {
    sta::sta_error 9001 "ring_power: [llength $broken] arcs broken for the loop ($broken), where one is expected"
  }
  return [lindex $broken 0]
}
set broken [loop_break]
set broken_instance [get_full_name [[sta::find_pin $broken] instance]]

# Disable the side arcs of every other cell. OpenSTA still finds a slew through an arc that
# case analysis holds, and takes the largest, so a side arc's slew would stand at every loop pin.
foreach instance $::env(ELKIN_INSTANCES) {
  if {$instance == $broken_instance} {
    continue
  }
  foreach {port level} $::env(ELKIN_SIDES) {
    set_disable_timing -from $port -to $::env(ELKIN_OUTPUT) [get_cells $instance]
  }
}
if {[loop_break] != $broken} {
  sta::sta_error 9002 "ring_power: the loop moved from $broken to [loop_break] when the side arcs were disabled"
}
puts "loop_break_pin: $broken"

# Give the broken pin a slew, because no arrival reaches it round the loop
if {$::env(ELKIN_BREAK_SLEW_RISE_NS) != ""} {
  set_assigned_transition -rise $::env(ELKIN_BREAK_SLEW_RISE_NS) [get_pins $broken]
  set_assigned_transition -fall $::env(ELKIN_BREAK_SLEW_FALL_NS) [get_pins $broken]
}

# Report the loop pins' slews, then the power
set index 0
foreach pin $::env(ELKIN_LOOP_PINS) {
  foreach property {slew_max_rise slew_max_fall slew_min_rise slew_min_fall} {
    puts "${property}_$index = [get_property [get_pins $pin] $property]"
  }
  incr index
}
report_power -format json -digits 8 > $::env(ELKIN_POWER_JSON)
