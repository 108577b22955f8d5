source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The worst register path launched by clk_1g starts at the clock port at 0 ps,
# so every part of its arrival is a delay that the derate scales.
proc worst_launch {min_max corner} {
  set ends [find_timing_paths -path_delay $min_max -corner $corner \
    -from [all_registers -clock_pins -clock clk_1g] -to [all_registers -data_pins]]
  if {[llength $ends] == 0} {
    error "no $min_max path at $corner"
  }
  set path [[lindex $ends 0] path]
  set clock_pins {}
  foreach pin [all_registers -clock_pins] {
    lappend clock_pins [get_full_name $pin]
  }
  foreach pin [$path pins] {
    if {[lsearch -exact $clock_pins [get_full_name $pin]] >= 0} {
      return [list [get_cells -of_objects $pin] [$path pin]]
    }
  }
  error "the $min_max path at $corner has no register clock pin"
}

proc arrival {min_max corner from to} {
  set ends [find_timing_paths -path_delay $min_max -corner $corner -from $from -to $to]
  return [[lindex $ends 0] data_arrival_time]
}

# same paths with and without the derate of the constraints
set late_path [worst_launch max slow]
set early_path [worst_launch min fast]
set late [arrival max slow {*}$late_path]
set early [arrival min fast {*}$early_path]
unset_timing_derate
set late_plain [arrival max slow {*}$late_path]
set early_plain [arrival min fast {*}$early_path]

puts [format "derate late %.3f %%" [expr {100.0 * ($late / $late_plain - 1.0)}]]
puts [format "derate early %.3f %%" [expr {100.0 * (1.0 - $early / $early_plain)}]]
