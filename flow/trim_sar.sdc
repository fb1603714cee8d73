# trim_sar: 200 MHz read clock, ports timed against the columns

source /opt/signoff/sdc.tcl

set period 5.0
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
# DOUT comes through the macro's input-isolation cells. TS and TM load one
# column's trim array each and CAL all eight, with about 100 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {CLK RST_N CAL_START PD}]
set_driving_cell -lib_cell sky130_fd_sc_hd__lpflow_inputiso0p_1 -pin X [get_ports {DOUT[*]}]
set_load 0.030 [get_ports {TS[*]}]
set_load 0.020 [get_ports {TM[*]}]
set_load 0.050 [get_ports CAL]
set_load 0.010 [get_ports CAL_DONE]

set outside [at_mean_arrival clk]

# Column outputs
# SAE rises 2.6 ns after CLK and DOUT is valid 1.2 ns later. DOUT holds the
# last decision until then, so it cannot move before SAE.
set_input_delay {*}$outside -max 3.8 [get_ports {DOUT[*]}]
set_input_delay {*}$outside -min 2.6 [get_ports {DOUT[*]}]

# Control inputs
# RST_N is released synchronously to CLK, so recovery and removal are timed.
set_input_delay {*}$outside -max 2.0 [get_ports {RST_N CAL_START}]
set_input_delay {*}$outside -min 0.1 [get_ports {RST_N CAL_START}]

# PD is asynchronous and enters a two-flop synchroniser. Only the wire to the
# first flop is bounded, and it has no hold check.
set_input_delay {*}$outside 0.0 [get_ports PD]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# Trim code and CAL
# The trim array must have settled before SAE, 2.6 ns after CLK. We keep
# 0.6 ns of that for its decode, so the code is due at the port 2.0 ns after CLK.
set_output_delay {*}$outside -max [expr {$period - 2.0}] [get_ports {CAL TS[*] TM[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {CAL TS[*] TM[*]}]

# CAL_DONE leaves the macro
set_output_delay {*}$outside -max 2.0 [get_ports CAL_DONE]
set_output_delay {*}$outside -min 0.0 [get_ports CAL_DONE]
