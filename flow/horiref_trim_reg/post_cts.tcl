# After the clock tree: read the SDC again with the tree built, so that the port budgets count
# from the registers' mean clock arrival (constraint.sdc, at_mean_arrival), then repair setup and
# hold at both corners (hold to HOLD_SLACK_MARGIN) and legalise.
set ::clock_tree_built 1
read_sdc $::env(HR_SDC_FILE)
estimate_parasitics -placement
repair_timing -setup_margin 0 -hold_margin $::env(HOLD_SLACK_MARGIN) \
  -repair_tns $::env(TNS_END_PERCENT) -match_cell_footprint -verbose
detailed_placement
check_placement -verbose
