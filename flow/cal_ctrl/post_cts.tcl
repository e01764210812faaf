set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)
repair_timing -setup_margin 0 -hold_margin $::env(HOLD_SLACK_MARGIN) -repair_tns $::env(TNS_END_PERCENT) \
  -match_cell_footprint -verbose
detailed_placement
check_placement -verbose
