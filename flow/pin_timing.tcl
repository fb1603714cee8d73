# Serial chain ports timed from the CLK pin at one corner, on the routed database

source [file join [file dirname [info script]] routed.tcl]

# Port delays from the ideal edge at the CLK pin instead of the mean clock arrival at the
# registers. With an input delay of 0 the setup time at the pin is the period less the
# setup slack, and the hold time is the negative of the hold slack. With an output delay of
# 0 the data arrival time is when TRIM_DO settles or first changes after the edge at the pin.
set_input_delay 0.0 -clock clk [get_ports {TRIM_SHIFT TRIM_DI CAL_START}]
set_output_delay 0.0 -clock clk [get_ports {TRIM_DO CAL_DONE}]

foreach port {TRIM_SHIFT TRIM_DI CAL_START} {
    foreach side {max min} {
        set path [find_timing_paths -path_delay $side -from [get_ports $port] -group_path_count 1]
        set slack [get_property $path slack]
        if {$side eq "max"} {
            puts [format "PIN %s setup_ns %.3f" $port [expr {5.0 - $slack}]]
        } else {
            puts [format "PIN %s hold_ns %.3f" $port [expr {-$slack}]]
        }
    }
}

foreach port {TRIM_DO CAL_DONE} {
    report_checks -path_delay max -to [get_ports $port] -digits 3
    report_checks -path_delay min -to [get_ports $port] -digits 3
}
report_checks -path_delay max -from [get_ports {TRIM_SHIFT TRIM_DI}] -digits 3
report_checks -path_delay min -from [get_ports {TRIM_SHIFT TRIM_DI}] -digits 3
