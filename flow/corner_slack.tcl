# ---------------------------------------------------------------------------
# corner_slack.tcl    Worst slack of the routed block at one corner
# ---------------------------------------------------------------------------
read_db      $::env(WINLUX_ODB)
read_liberty $::env(WINLUX_LIB)
read_sdc     $::env(WINLUX_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(WINLUX_SPEF)

# Paths for the log
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
