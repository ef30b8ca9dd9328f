read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
check_setup -verbose
report_checks -path_delay min_max -format end -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
