# Path SDF read back in a fresh session

set top $::env(ELKIN_TOP)

read_liberty $::env(ELKIN_LIBERTY)
read_verilog $::env(ELKIN_NETLIST)
link_design $top
set_load $::env(ELKIN_LOAD) [get_ports dout]

set index 0
foreach sdf $::env(ELKIN_SDF_FILES) {
  read_sdf $sdf
  puts "elkin_annotation $top $index"
  report_annotated_delay -report_unannotated

  # Arrival of each edge on the annotated delays
  foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay max -${edge}_from [get_ports din] -to [get_ports dout] -unconstrained]
    if {[llength $ends] != 1} {
      error "$top: [llength $ends] annotated paths from din $edge to dout"
    }
    set arrival [[lindex $ends 0] data_arrival_time]
    puts [format "%s_slew%d_%s_annotated_ps = %.6f" $top $index $edge [expr {$arrival * 1e12}]]
  }
  incr index
}
