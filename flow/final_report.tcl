# Figures of the routed logic
set ::nt_figures [open $::env(REPORTS_DIR)/nt_figures.txt w]

proc record {name seconds} {
  puts $::nt_figures [format "%s %.4f" $name [expr {$seconds * 1e9}]]
}

# Record the worst slack of each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
    if {[llength $ends] == 0} {
      error "no $check path at the $corner corner"
    }
    record ${check}_slack_$corner [[lindex $ends 0] slack]
  }
}

# Drop the derate, because the co-simulation wants nominal delays
unset_timing_derate

# Record the clock insertion delay at every register at fast
set registers [all_registers -data_pins]
set latencies {}
foreach end [find_timing_paths -path_delay min -scenes fast -to $registers \
               -group_path_count 100000 -endpoint_path_count 1] {
  lappend latencies [$end target_clk_delay]
}
if {[llength $latencies] == 0} {
  error "no register is clocked"
}
record clock_insertion_min_fast [tcl::mathfunc::min {*}$latencies]
record clock_insertion_max_fast [tcl::mathfunc::max {*}$latencies]

# Record the shortest path from each input to a register at fast
foreach {name ports} [list ph [get_ports ph] q [get_ports {q[*]}]] {
  set delays {}
  foreach end [find_timing_paths -path_delay min -scenes fast -from $ports -to $registers \
                 -group_path_count 100000 -endpoint_path_count 1] {
    set start [lindex [get_property $end points] 0]
    lappend delays [expr {[$end data_arrival_time] - [$start arrival]}]
  }
  if {[llength $delays] == 0} {
    error "no path from $name to a register"
  }
  record ${name}_path_fast [tcl::mathfunc::min {*}$delays]
}

close $::nt_figures
