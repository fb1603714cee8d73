# Routed database of trim_sar at one corner, with its parasitics and constraints

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_cmd_units -time ns -capacitance pF

set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
