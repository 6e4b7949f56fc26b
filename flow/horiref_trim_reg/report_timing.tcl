# Timing of the routed trim register at one corner, one Liberty per session (benches/logic_flow.py
# runs it once for slow and once for fast). Parasitics: OpenRCX with the platform's rules, scaled
# by HR_RC_FACTOR for the corner. Writes HR_RESULT as 'key value' lines, and the paths beside it.
foreach var {HR_CORNER HR_LIB HR_ODB HR_SDC HR_RCX_RULES HR_RC_FACTOR HR_DERATE_PCT HR_SPEF HR_RESULT} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    error "report_timing.tcl: $var is not set"
  }
}
set corner $::env(HR_CORNER)
set result $::env(HR_RESULT)
set paths [file rootname $result].paths.rpt
file delete -force $result $paths

read_liberty $::env(HR_LIB)
read_db $::env(HR_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HR_RCX_RULES)
set f $::env(HR_RC_FACTOR)
adjust_rc -res_factor $f -cc_factor $f -gndc_factor $f
write_spef $::env(HR_SPEF)
read_spef $::env(HR_SPEF)

# The SDC with the tree built: port budgets from the registers' mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(HR_SDC)
set_propagated_clock [all_clocks]

# The worst slack of every path end (max: setup, recovery, outputs; min: hold, removal, outputs),
# and how many path ends there are.
# The path ends live until the next search: worst_slack_cmd comes first.
proc worst {min_max} {
  set w [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
  set ends [find_timing_paths -path_delay $min_max -group_path_count 1000]
  if { [llength $ends] == 0 } {
    error "report_timing.tcl: no $min_max path"
  }
  foreach end $ends {
    set s [sta::time_sta_ui [$end slack]]
    if { $s < $w } {
      set w $s
    }
  }
  return [list $w [llength $ends]]
}

# The same paths without derate, for the record that the derate acts.
unset_timing_derate
set setup_plain [lindex [worst max] 0]
set hold_plain [lindex [worst min] 0]

# On-chip variation: the derate that the printed figures carry (the SDC sets the same).
set pct $::env(HR_DERATE_PCT)
set_timing_derate -early [expr {1.0 - $pct / 100.0}]
set_timing_derate -late [expr {1.0 + $pct / 100.0}]
lassign [worst max] setup setup_ends
lassign [worst min] hold hold_ends

# check_setup: unconstrained endpoints, ports without delays, unclocked registers, loops; 1 if none.
set clean [check_setup -verbose]
set rpt [open $paths w]
puts $rpt "corner $corner, RC x $f, derate $pct %"
close $rpt
report_checks -path_delay max -group_path_count 3 -fields {slew capacitance input_pin} -digits 3 >> $paths
report_checks -path_delay min -group_path_count 3 -fields {slew capacitance input_pin} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
report_clock_skew >> $paths

set out [open $result.tmp w]
puts $out "corner $corner"
puts $out "rc_factor $f"
puts $out "derate_pct $pct"
puts $out "setup_slack_ns [format %.4f $setup]"
puts $out "hold_slack_ns [format %.4f $hold]"
puts $out "setup_slack_underated_ns [format %.4f $setup_plain]"
puts $out "hold_slack_underated_ns [format %.4f $hold_plain]"
puts $out "setup_path_ends $setup_ends"
puts $out "hold_path_ends $hold_ends"
puts $out "check_setup_clean $clean"
close $out
file rename -force $result.tmp $result
