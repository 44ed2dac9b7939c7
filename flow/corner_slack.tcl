# one corner alone: its Liberty, the routed design, the project's constraints and the routed parasitics
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min -digits 3
