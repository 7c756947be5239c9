# one Liberty corner alone on the routed block
foreach name {LIBERTY ODB SDC SPEF} {
  if {![file readable $::env(STA_$name)]} {
    puts stderr "cannot read $::env(STA_$name)"
    exit 1
  }
}
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
# the project's constraints, with the tree built and the corner named for pol's output delay
set ::clock_tree_built 1
set ::sta_corner $::env(STA_CORNER)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

proc ns {seconds} {
  return [format %.4f [expr {$seconds * 1e9}]]
}

proc arrival {args} {
  set paths [find_timing_paths -unconstrained {*}$args]
  if {[llength $paths] != 1} {
    puts stderr "no single path for $args"
    exit 1
  }
  return [ns [[lindex $paths 0] data_arrival_time]]
}

# slack
puts "figure setup_slack [ns [sta::worst_slack_cmd max]]"
puts "figure hold_slack [ns [sta::worst_slack_cmd min]]"

# port arrivals
puts "figure pol_arrival [arrival -path_delay max -to [get_ports pol]]"
puts "figure data_rise_min [arrival -path_delay min -rise_to [get_ports data]]"
puts "figure data_rise_max [arrival -path_delay max -rise_from [get_clocks clk] -rise_to [get_ports data]]"
puts "figure data_fall_max [arrival -path_delay max -fall_from [get_clocks clk] -fall_to [get_ports data]]"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay max -to [get_ports pol] -format full_clock_expanded -digits 3
report_check_types -violators
