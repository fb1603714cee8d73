power_gate block bench: power-down leakage, wake, droop and shifter levels

* typical corner, run_corners.py rewrites these two lines and the model files for the others
.param vdd=1.8 vdd_ao=1.8
.temp 25
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.include ../../design/power_gate.spice

* supplies through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_ao supply_ao 0 {vdd_ao}
rsupply_ao supply_ao vdd_ao 1

* PD: power-down until 60 ns, then awake
vpd pd_source 0 pwl(0 {vdd_ao} 60n {vdd_ao} 60.05n 0)
rpd pd_source pd 1k

xdut vdd vdd_ao vddv 0 pd pdh pdbh power_gate

* column load on VDDV: switched and gate capacitance, and a 225 fC reset burst every 5 ns from 80 ns
cload vddv 0 250f
iburst vddv 0 pulse(0 3m 80n 75p 75p 1p 5n)

* PDBH load: eight keeper gates
xk0 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk1 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk4 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk5 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk6 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk7 vdd pdbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PDH load: the precharge buffer's NOR input
xnorp vdd pdh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnorn 0 pdh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ic v(vddv)=0

.control
set num_threads=1
save v(vdd) v(vdd_ao) v(vddv) v(pd) v(pdh) v(pdbh) i(vsupply) i(vsupply_ao)
tran 5p 105n
let failed = 0

* sentinel values catch a measure that did not run
let leak_a = -1e9
let leak_b = -1e9
let leak_ao = -1e9
meas tran leak_a avg i(vsupply) from=20n to=40n
meas tran leak_b avg i(vsupply) from=40n to=60n
meas tran leak_ao avg i(vsupply_ao) from=40n to=60n
if leak_a = -1e9 or leak_b = -1e9 or leak_ao = -1e9
  echo error: leakage measure did not run
  quit 1
end
let gated_na = -1e9*leak_b
let always_on_na = -1e9*leak_ao
let settle = abs(leak_b-leak_a)/abs(leak_b)
if settle > 0.05
  echo error: power-down current not steady, windows differ by $&settle
  quit 1
end

* shifter levels in power-down and awake
let pdh_off = -1
let pdbh_off = -1
let pdh_on = -1
let pdbh_on = -1
let vdd_pin = -1
meas tran pdh_off find v(pdh) at=59n
meas tran pdbh_off find v(pdbh) at=59n
meas tran pdh_on find v(pdh) at=79n
meas tran pdbh_on find v(pdbh) at=79n
meas tran vdd_pin find v(vdd) at=59n
if pdh_off < 0 or pdbh_off < 0 or pdh_on < 0 or pdbh_on < 0 or vdd_pin < 0
  echo error: level measure did not run
  quit 1
end
let level_error = abs(vdd_pin-pdh_off)
if abs(pdbh_off) > level_error
  let level_error = abs(pdbh_off)
end
if abs(pdh_on) > level_error
  let level_error = abs(pdh_on)
end
if abs(vdd_pin-pdbh_on) > level_error
  let level_error = abs(vdd_pin-pdbh_on)
end
let level_error_mv = 1000*level_error

* wake: VDDV within 2 % of the VDD pin, from the PD edge
let vddv_start = -1
let t_release = -1
let t_wake = -1
meas tran vddv_start find v(vddv) at=60n
meas tran t_release when v(pd)=$&vdd_pin/2 fall=1
let target = 0.98*vdd_pin
meas tran t_wake when v(vddv)=$&target rise=1 from=60n
if vddv_start < 0 or t_release < 0 or t_wake < 0
  echo error: wake measure did not run
  quit 1
end
if vddv_start > 0.1
  echo error: VDDV not low at release
  quit 1
end
let wake_ns = 1e9*(t_wake-t_release)

* droop under a 225 fC burst every 5 ns
let vddv_avg = -1
let vddv_min = -1
meas tran vddv_avg avg v(vddv) from=100n to=105n
meas tran vddv_min min v(vddv) from=100n to=105n
if vddv_avg < 0 or vddv_min < 0
  echo error: droop measure did not run
  quit 1
end
let droop_mv = 1000*(vdd_pin-vddv_avg)
let burst_dip_mv = 1000*(vdd_pin-vddv_min)

echo gated_na = $&gated_na
echo always_on_na = $&always_on_na
echo level_error_mv = $&level_error_mv
echo wake_ns = $&wake_ns
echo droop_mv = $&droop_mv
echo burst_dip_mv = $&burst_dip_mv
.endc
.end
