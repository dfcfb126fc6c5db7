read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIBERTY)
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
foreach port [all_inputs] {
  puts "ctrl_flow port input [get_full_name $port]"
}
foreach port [all_outputs] {
  puts "ctrl_flow port output [get_full_name $port]"
}

# worst path into every endpoint, slacks in seconds
foreach delay {max min} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1]
  foreach end $ends {
    if {[$end is_unconstrained]} continue
    puts "ctrl_flow endpoint $delay [get_full_name [$end pin]] [$end slack]"
  }
  puts "ctrl_flow worst $delay [sta::worst_slack_cmd $delay]"
}

# every input must start a timed path
foreach port [all_inputs] {
  set paths [find_timing_paths -from $port -path_delay max]
  if {[llength $paths] && ![[lindex $paths 0] is_unconstrained]} {
    puts "ctrl_flow start [get_full_name $port] [[lindex $paths 0] slack]"
  }
}

if {$::env(CTRL_ROUTING)} {
  check_antennas
  puts "ctrl_flow antenna [ant::antenna_violation_count]"

  drt::check_drc -output_file $::env(CTRL_DRC)

  # a signal net with two or more pins and no wire is unrouted
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
      incr unrouted
    }
  }
  puts "ctrl_flow unrouted $unrouted"
}

puts "ctrl_flow done"
