# trim_sar: 200 MHz read clock, ports timed against the columns

source /opt/signoff/sdc.tcl

# The trim array decodes the code about three times slower at the slow corner
# than at the fast one (flow/trim_decode.sp), so its share of the output budget
# follows the corner that is timed. The flow loads both corners at once and
# gets the slow value.
set corner slow
if {[info exists ::env(TRIM_SAR_CORNER)]} {
    set corner $::env(TRIM_SAR_CORNER)
}
set trim_decode [dict get {slow 1.55 fast 0.55} $corner]

set period 5.0
set sae 2.6
set resolve 1.2

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# DOUT comes from each column's isolated DOUT driver, and the kit's input-isolation
# cell stands in for its drive. TS and TM load one column's trim array each and CAL
# all eight, with about 100 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {CLK RST_N CAL_START PD TRIM_SHIFT TRIM_DI}]
set_driving_cell -lib_cell sky130_fd_sc_hd__lpflow_inputiso0p_1 -pin X [get_ports {DOUT[*]}]
set_load 0.030 [get_ports {TS[*]}]
set_load 0.020 [get_ports {TM[*]}]
set_load 0.050 [get_ports CAL]
set_load 0.010 [get_ports {CAL_DONE TRIM_DO}]

set outside [at_mean_arrival clk]

# Column outputs
# DOUT holds the last decision until the next SAE and is valid 1.2 ns after it.
# Near its trip during calibration it can come later, which the logic's second
# ignored fire of each trial absorbs.
set_input_delay {*}$outside -max [expr {$sae + $resolve}] [get_ports {DOUT[*]}]
set_input_delay {*}$outside -min $sae [get_ports {DOUT[*]}]

# Calibration request and serial chain, synchronous to CLK
set_input_delay {*}$outside -max 2.0 [get_ports {CAL_START TRIM_SHIFT TRIM_DI}]
set_input_delay {*}$outside -min 0.1 [get_ports {CAL_START TRIM_SHIFT TRIM_DI}]

# RST_N and PD are asynchronous, and each reaches only its own two-flop
# synchroniser. Both keep a bound of half a period and have no hold or
# removal check.
set_input_delay 0.0 -clock clk [get_ports {RST_N PD}]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from [get_ports {RST_N PD}]
set_false_path -hold -from [get_ports {RST_N PD}]

# Trim code and CAL
# The trim array must have decoded the code before the SAE that reads it.
set_output_delay {*}$outside -max [expr {$period - $sae + $trim_decode}] [get_ports {CAL TS[*] TM[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {CAL TS[*] TM[*]}]

# The logic counts no fire of the period where a trial code changes, and the
# memory reads no column before it has sampled CAL_DONE, which rises with the
# written codes and stays low while the chain shifts. Every change of CAL, TS and
# TM is therefore read two periods after its edge at the earliest. Hold stays on
# that edge.
set_multicycle_path -setup 2 -to [get_ports {CAL TS[*] TM[*]}]
set_multicycle_path -hold 1 -to [get_ports {CAL TS[*] TM[*]}]

# CAL_DONE and TRIM_DO leave the macro
set_output_delay {*}$outside -max 2.0 [get_ports {CAL_DONE TRIM_DO}]
set_output_delay {*}$outside -min 0.0 [get_ports {CAL_DONE TRIM_DO}]
