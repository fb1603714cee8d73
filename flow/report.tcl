# Worst setup and hold slack of the routed database at one corner

source [file join [file dirname [info script]] routed.tcl]

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_checks -path_delay max -format end -group_path_count 20 -digits 3
report_checks -path_delay min -format end -group_path_count 20 -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
