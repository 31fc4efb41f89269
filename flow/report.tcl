set corner $::env(ROCPET_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set report $::env(REPORTS_DIR)/rocpet_timing_$corner.rpt
set paths $::env(REPORTS_DIR)/rocpet_paths_$corner.rpt

proc append_report {file args} {
  sta::redirect_file_append_begin $file
  set status [catch {uplevel 1 $args} message]
  sta::redirect_file_end
  if {$status} {
    error $message
  }
}

# DESIGN AT ONE CORNER
foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# SUMMARY
set out [open $report w]
puts $out "corner $corner"
foreach library $libraries {
  puts $out "liberty $library"
}
puts $out "spef $::env(RESULTS_DIR)/6_final.spef"
close $out
append_report $report report_units
append_report $report report_worst_slack -max -digits 2
append_report $report report_worst_slack -min -digits 2
append_report $report report_tns -max -digits 2
append_report $report report_tns -min -digits 2
append_report $report report_design_area
append_report $report report_cell_usage

# BOUNDARIES TO THE TRANSISTOR LANE
set out [open $report a]
foreach {name ports direction} {hw_next {hw_next[*]} to rd {rd[*]} from} {
  foreach delay {max min} {
    set path [find_timing_paths -$direction [get_ports $ports] -path_delay $delay]
    if {[llength $path] != 1} {
      error "no $delay path $direction $ports"
    }
    puts $out "boundary $name $delay [format %.2f [get_property $path slack]]"
  }
}
close $out

# The derates are read back from the timer as it holds them, not from the SDC file.
write_sdc -no_timestamp $::env(REPORTS_DIR)/rocpet_timer_$corner.sdc
set sdc [open $::env(REPORTS_DIR)/rocpet_timer_$corner.sdc r]
set out [open $report a]
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate*" $line]} {
    puts $out "derate $line"
  }
}
close $sdc
puts $out "check_setup"
close $out
append_report $report check_setup -verbose
set out [open $report a]
puts $out "end of report"
close $out

# PATHS
set out [open $paths w]
close $out
append_report $paths report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 2
append_report $paths report_checks -path_delay min -group_path_count 5 -digits 2
append_report $paths report_checks -unconstrained -group_path_count 5 -digits 2
