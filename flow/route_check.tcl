# Design-rule check of the routed database, cell count and area

read_db $::env(FLOW_RESULTS)/6_final.odb

drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "check_drc left no DRC marker category"
}
puts "drc_markers [$category getMarkerCount]"

report_design_area
report_cell_usage
