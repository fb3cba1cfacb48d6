# One corner's timing, or the layout checks, of the routed tdc_ctrl

set check $::env(CTRL_CHECK)
set odb $::env(CTRL_ODB)
set out $::env(CTRL_OUT)

proc figure {name value} {
  puts "ctrl_flow $name $value"
}

if {$check eq "route"} {
  read_db $odb

  # DRC of the final layout, fill cells included
  set report $out/route_drc.rpt
  file delete $report
  drt::check_drc -output_file $report
  if {![file exists $report]} {
    error "check_drc wrote no report"
  }
  figure drc_report $report
  figure antenna_violations [check_antennas]
  figure routed [design_is_routed]
  figure end 1
  exit
}

read_liberty $::env(CTRL_LIB)
read_db $odb
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# parasitics from the kit's rules of this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX)
write_spef $out/$check.spef
read_spef $out/$check.spef

# Every endpoint must be timed, or the slack below would leave it out.
with_output_to_variable setup_issues { check_setup -verbose }
set setup_issues [string trim $setup_issues]
set issue_lines 0
if {$setup_issues ne ""} {
  puts $setup_issues
  set issue_lines [llength [split $setup_issues "\n"]]
}
figure corner $check
figure check_setup_lines $issue_lines

figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]
# The violation counts below crash unless a check report comes first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]
figure max_fanout_violations [sta::max_fanout_violation_count]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
figure end 1
