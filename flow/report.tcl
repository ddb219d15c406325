# one corner of the routed ctrl: CTRL_ODB, CTRL_SPEF, CTRL_LIB and CTRL_SDC from the caller
read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_spef $::env(CTRL_SPEF)

set ::clock_tree_built 1
source $::env(CTRL_SDC)

# the SDC's port loads count only once the parasitics are read again
read_spef $::env(CTRL_SPEF)

puts "== slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3

# the worst setup paths by endpoint, with their logic levels
puts "== paths"
foreach path [find_timing_paths -path_delay max -group_path_count 5 -endpoint_path_count 1 -sort_by_slack] {
  set levels 0
  foreach point [get_property $path points] {
    set pin [get_property $point pin]
    if {[get_property $pin direction] eq "output" && ![get_property $pin is_port]} {
      incr levels
    }
  }
  # the launching register's output is no logic level
  set start [get_property $path startpoint]
  if {![get_property $start is_port]} {
    incr levels -1
  }
  puts [format "path %s %s slack %.3f levels %d" \
    [get_full_name $start] [get_full_name [get_property $path endpoint]] \
    [get_property $path slack] $levels]
}

puts "== cells"
report_cell_usage
report_design_area

puts "== power"
report_power -digits 6
