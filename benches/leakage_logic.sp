* leakage_logic: always-on current of trim_sar on the kit's standard cells, CLK stopped low, PD high
.include ../build/power/trim_sar_held.spice

* coded=0: reset, then four CLK edges that release the reset synchroniser, so every register
* holds its reset level and the codes are 0.
* coded=1: reset, then a calibration with DOUT low on even columns and high on odd ones, which
* leaves codes -15 and +15. PD rises and CAL_START and DOUT fall three CLK edges before CLK
* stops, so that the PD synchroniser takes PD in as before a real power-down.
.param coded=0
.param edges={4 + 56*coded}
.param t_pd=290n
.param cal_level={coded*vdd_ao}

vsupply_ao vdd_ao 0 {vdd_ao}

* Gear, because trapezoidal integration rings on the supply current once the steps grow long
.options klu method=gear

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd_ao})
vclk clk 0 pulse(0 {vdd_ao} 10n 0.1n 0.1n 2.4n 5n {edges})
vpd pd 0 pwl(0 {vdd_ao - cal_level} {t_pd} {vdd_ao - cal_level} {t_pd + 0.1n} {vdd_ao})
vcal cal_start 0 pwl(0 {cal_level} {t_pd} {cal_level} {t_pd + 0.1n} 0)
vlow low 0 0
vhigh high 0 pwl(0 {cal_level} {t_pd} {cal_level} {t_pd + 0.1n} 0)

* DOUT0 to DOUT7 follow CAL_START; any other input is held inside the subcircuit
xlogic vdd_ao 0 clk rst_n pd cal_start low high low high low high low high trim_sar_held

.control
set num_threads=1
save i(vsupply_ao) v(vdd_ao) v(xlogic.reset_n) v(xlogic.pd_sync) v(xlogic.cal) v(xlogic.cal_done)
+ v(xlogic.ts0) v(xlogic.ts1) v(xlogic.ts2) v(xlogic.ts3) v(xlogic.ts4) v(xlogic.ts5) v(xlogic.ts6) v(xlogic.ts7)
+ v(xlogic.tm0) v(xlogic.tm1) v(xlogic.tm2) v(xlogic.tm3) v(xlogic.tm4) v(xlogic.tm5) v(xlogic.tm6) v(xlogic.tm7)
+ v(xlogic.tm8) v(xlogic.tm9) v(xlogic.tm10) v(xlogic.tm11) v(xlogic.tm12) v(xlogic.tm13) v(xlogic.tm14) v(xlogic.tm15)
+ v(xlogic.tm16) v(xlogic.tm17) v(xlogic.tm18) v(xlogic.tm19) v(xlogic.tm20) v(xlogic.tm21) v(xlogic.tm22) v(xlogic.tm23)
+ v(xlogic.tm24) v(xlogic.tm25) v(xlogic.tm26) v(xlogic.tm27) v(xlogic.tm28) v(xlogic.tm29) v(xlogic.tm30) v(xlogic.tm31)
tran 0.1n 600n 0 5n

* current and register levels for benches/leakage.py, which judges the state and takes the figure
set wr_singlescale
set wr_vecnames
wrdata logic_currents.txt i(vsupply_ao)
wrdata logic_state.txt v(vdd_ao) v(xlogic.reset_n) v(xlogic.pd_sync) v(xlogic.cal) v(xlogic.cal_done)
+ v(xlogic.ts0) v(xlogic.ts1) v(xlogic.ts2) v(xlogic.ts3) v(xlogic.ts4) v(xlogic.ts5) v(xlogic.ts6) v(xlogic.ts7)
+ v(xlogic.tm0) v(xlogic.tm1) v(xlogic.tm2) v(xlogic.tm3) v(xlogic.tm4) v(xlogic.tm5) v(xlogic.tm6) v(xlogic.tm7)
+ v(xlogic.tm8) v(xlogic.tm9) v(xlogic.tm10) v(xlogic.tm11) v(xlogic.tm12) v(xlogic.tm13) v(xlogic.tm14) v(xlogic.tm15)
+ v(xlogic.tm16) v(xlogic.tm17) v(xlogic.tm18) v(xlogic.tm19) v(xlogic.tm20) v(xlogic.tm21) v(xlogic.tm22) v(xlogic.tm23)
+ v(xlogic.tm24) v(xlogic.tm25) v(xlogic.tm26) v(xlogic.tm27) v(xlogic.tm28) v(xlogic.tm29) v(xlogic.tm30) v(xlogic.tm31)
.endc
.end
