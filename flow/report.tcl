set results $env(RESULTS_DIR)
set out [open $env(REPORT_OUT) w]

read_db $results/6_final.odb

# CHECKS
if {$env(REPORT_KIND) eq "checks"} {
  puts $out "antenna [check_antennas]"
  set drc_file $env(REPORT_OUT).drc
  file delete $drc_file
  drt::check_drc -output_file $drc_file
  if {![file exists $drc_file]} { error "check_drc wrote no report" }
  set stream [open $drc_file r]
  set count [regexp -all -line {^\s*violation type:} [read $stream]]
  close $stream
  puts $out "drc $count"
  close $out
  exit 0
}

# CORNER
read_liberty $env(REPORT_LIB)
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $env(REPORT_SDC)

# The SDC's loads were set after the first SPEF, so read it again to time them.
read_spef $results/6_final.spef

# The figures keep their 5 % derate whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TIMING
if {$env(REPORT_KIND) eq "timing"} {
  report_checks -path_delay max -digits 3 > $env(REPORT_OUT).max.rpt
  report_checks -path_delay min -digits 3 > $env(REPORT_OUT).min.rpt
  puts $out "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
  puts $out "hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"

  # Paths launched on the falling edge and captured on the rising edge are
  # reported apart, because the duty cycle sets their budget.
  set half_cycle [find_timing_paths -path_delay max -fall_from [get_clocks clk] \
    -rise_to [get_clocks clk] -group_path_count 1000 -endpoint_path_count 1]
  if {[llength $half_cycle] == 0} { error "no path from the falling to the rising edge was timed" }
  set worst_half {}
  foreach path_end $half_cycle {
    set slack [get_property $path_end slack]
    if {$worst_half eq {} || $slack < $worst_half} { set worst_half $slack }
  }
  puts $out "half_cycle $worst_half"

  # The path ends above are freed by the next search, so they are read first.
  report_checks -path_delay max -fall_from [get_clocks clk] -rise_to [get_clocks clk] -digits 3 \
    > $env(REPORT_OUT).half.rpt
}

# POWER
# Every input toggles 0.1 times per clock, and the activity is propagated
# through the logic.
if {$env(REPORT_KIND) eq "power"} {
  set_power_activity -input -activity 0.1
  report_power -digits 4 > $env(REPORT_OUT).rpt
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts $out "power_w $total"
}

close $out
