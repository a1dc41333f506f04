read_db $::env(FIGURE_ODB)
define_corners slow fast
read_liberty -corner slow $::env(FIGURE_SLOW_LIB)
read_liberty -corner fast $::env(FIGURE_FAST_LIB)
read_sdc $::env(FIGURE_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(FIGURE_WORK)/slow.spef
read_spef -corner fast $::env(FIGURE_WORK)/fast.spef

# SLACK
# worst of setup and hold; the timer's figures are in seconds
foreach corner {slow fast} {
  set scene [get_scenes $corner]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  puts "setup_$corner = $setup"
  puts "hold_$corner = $hold"
  puts "slack_${corner}_ns = [format %.4f [expr {min($setup, $hold)}]]"
}

# DECISION PATH
# from the thermometer ports' budget: the drive into the port counts, the budget does not
set ends [find_timing_paths -from [get_ports {thermometer[*]}] -to [get_ports {select[*]}] \
  -path_delay max -scenes [get_scenes slow] -group_path_count 1]
if {[llength $ends] != 1} {
  error "no thermometer-to-select path at the slow corner"
}
set path [[lindex $ends 0] path]
set decision [sta::time_sta_ui [expr {[$path arrival] - [[$path start_path] arrival]}]]
report_checks -from [get_ports {thermometer[*]}] -to [get_ports {select[*]}] -scenes [get_scenes slow] \
  -fields {slew cap fanout} -digits 3
puts "decision_ns = [format %.4f $decision]"

# ANTENNAS
puts "antenna_violations = [check_antennas]"
