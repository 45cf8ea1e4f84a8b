# Timed path delays and their SDF

set top $::env(ELKIN_TOP)
set folder $::env(ELKIN_FOLDER)
set sdf_digits $::env(ELKIN_SDF_DIGITS)
set report_digits $::env(ELKIN_REPORT_DIGITS)

read_liberty $::env(ELKIN_LIBERTY)
read_verilog $::env(ELKIN_NETLIST)
link_design $top
set_load $::env(ELKIN_LOAD) [get_ports dout]

set index 0
foreach slew $::env(ELKIN_SLEWS) {
  set_input_transition $slew [get_ports din]

  # Reports of both edges, then one figure of each for the bench
  foreach edge {rise fall} {
    foreach kind {max min} {
      puts "elkin_report $top $index $edge $kind"
      report_checks -path_delay $kind -${edge}_from [get_ports din] -to [get_ports dout] -unconstrained \
        -fields {slew cap input_pins} -digits $report_digits
    }
    set ends [find_timing_paths -path_delay max -${edge}_from [get_ports din] -to [get_ports dout] -unconstrained]
    if {[llength $ends] != 1} {
      error "$top: [llength $ends] paths from din $edge to dout at slew $slew"
    }
    set arrival [[lindex $ends 0] data_arrival_time]
    puts [format "%s_slew%d_%s_ps = %.6f" $top $index $edge [expr {$arrival * 1e12}]]
  }

  write_sdf -digits $sdf_digits -no_timestamp [file join $folder "${top}_slew${index}.sdf"]
  incr index
}
