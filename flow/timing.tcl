proc figure { name value } {
  puts "$name = $value"
}

proc violators { check } {
  sta::redirect_string_begin
  report_check_types $check -violators
  set text [sta::redirect_string_end]
  return [regexp -all {\(VIOLATED\)} $text]
}

proc time_corner { } {
  set results $::env(FLOW_RESULTS_DIR)

  read_liberty $::env(FLOW_LIBERTY)
  read_db $results/6_final.odb
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
  report_parasitic_annotation

  # the fanout check needs a limit, or it counts nothing
  sta::redirect_string_begin
  report_check_types -max_fanout
  set fanout_report [sta::redirect_string_end]
  if { ![string match "*max fanout*" $fanout_report] } {
    error "no fanout limit to check"
  }

  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3

  figure setup_slack_ns [sta::worst_slack -max]
  figure hold_slack_ns [sta::worst_slack -min]

  # sta::max_fanout_violation_count crashes this OpenROAD after a timing update, so every
  # limit is counted from the violator report instead
  figure max_slew_violations [violators -max_slew]
  figure max_capacitance_violations [violators -max_capacitance]
  figure max_fanout_violations [violators -max_fanout]
  figure antenna_violations [check_antennas]

  set block [ord::get_db_block]
  set cells 0
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getType] == "CORE" } {
      incr cells
    }
  }
  figure cells $cells
  set core [$block getCoreArea]
  set die [$block getDieArea]
  figure core_area_um2 [expr { [ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]] }]
  figure die_area_um2 [expr { [ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]] }]
}

if { [catch time_corner message] } {
  puts stderr "timing: $message"
  exit 1
}
figure timed 1
exit 0
