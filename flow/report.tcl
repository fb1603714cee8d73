# Worst setup and hold slack of the routed database at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_cmd_units -time ns -capacitance pF

set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_checks -path_delay max -format end -group_path_count 20 -digits 3
report_checks -path_delay min -format end -group_path_count 20 -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
