precharge_eq block bench: restore, equalize, develop, PRE_B energy and power-down keepers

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

.include ../../design/precharge_eq.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1

* PRE_B: restore at 0.5 ns, read cycles from 5 ns, held low in power-down from 25 ns
vpreb preb_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2.3n 0 2.35n {vdd}
+ 5n {vdd} 5.05n 0 6.8n 0 6.85n {vdd}
+ 10n {vdd} 10.05n 0 11.8n 0 11.85n {vdd}
+ 15n {vdd} 15.05n 0 16.8n 0 16.85n {vdd}
+ 25n {vdd} 25.05n 0)
rpreb preb_source preb 1k

* power-down from 20 ns, as the power gate drives it
vpdh pdh_source 0 pwl(0 0 20n 0 20.05n {vdd})
rpdh pdh_source pdh 1k
vpdbh pdbh_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpdbh pdbh_source pdbh 1k

* word line of pair 0, develop of the second cycle
vwl wl_source 0 pwl(0 0 6.8n 0 6.85n {vdd} 7.6n {vdd} 7.65n 0)
rwl wl_source wl 1k

xdut vdd 0 preb pdh pdbh bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 precharge_eq

* bitlines
cbl0 bl0 0 60f
cbl1 bl1 0 60f
cbl2 bl2 0 60f
cbl3 bl3 0 60f
cblb0 blb0 0 60f
cblb1 blb1 0 60f
cblb2 blb2 0 60f
cblb3 blb3 0 60f

* cell on BL0 storing a zero
xaccess bl0 wl cell_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdata cell_mid vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* array leakage in power-down, 100 nA a bitline
ileak0 bl0 0 pwl(0 0 20n 0 20.1n 100n)
ileak1 bl1 0 pwl(0 0 20n 0 20.1n 100n)
ileak2 bl2 0 pwl(0 0 20n 0 20.1n 100n)
ileak3 bl3 0 pwl(0 0 20n 0 20.1n 100n)
ileakb0 blb0 0 pwl(0 0 20n 0 20.1n 100n)
ileakb1 blb1 0 pwl(0 0 20n 0 20.1n 100n)
ileakb2 blb2 0 pwl(0 0 20n 0 20.1n 100n)
ileakb3 blb3 0 pwl(0 0 20n 0 20.1n 100n)

* a 200 mV split to restore
.ic v(bl0)={vdd-0.2} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}

.control
set num_threads=1
save v(vdd) v(preb) v(preb_source) v(bl0) v(blb0) v(bl3) v(blb3) v(xdut.pre_gate) i(vsupply) i(vpreb)
tran 2p 60n

* sentinels catch a measure that did not run
let vdd_pin = -1
let t_fall = -1
meas tran vdd_pin find v(vdd) at=0.4n
meas tran t_fall when v(preb)=$&vdd_pin/2 fall=1
if vdd_pin < 0 or t_fall < 0
  echo error: reference measure did not run
  quit 1
end

* restore and equalize 1.5 ns after PRE_B falls
let t_check = t_fall + 1.5e-9
let bl_end = -1
let blb_end = -1
meas tran bl_end find v(bl0) at=$&t_check
meas tran blb_end find v(blb0) at=$&t_check
if bl_end < 0 or blb_end < 0
  echo error: restore measure did not run
  quit 1
end
let restore = abs(vdd_pin-bl_end)
if abs(vdd_pin-blb_end) > restore
  let restore = abs(vdd_pin-blb_end)
end
let restore_mv = 1000*restore
let equalize_mv = 1000*abs(bl_end-blb_end)

* develop on pair 0
let bl_dev = -1
let blb_dev = -1
meas tran bl_dev find v(bl0) at=7.6n
meas tran blb_dev find v(blb0) at=7.6n
if bl_dev < 0 or blb_dev < 0
  echo error: develop measure did not run
  quit 1
end
let develop_split_mv = 1000*(blb_dev-bl_dev)

* PRE_B path energy of an idle cycle: charge from VDD, and the charge that a PRE_B driver on VDD delivers on the rising edge
let charge_vdd = 0
let charge_rise = 0
meas tran charge_vdd integ i(vsupply) from=15n to=20n
meas tran charge_rise integ i(vpreb) from=16.8n to=18n
if charge_vdd = 0 or charge_rise = 0
  echo error: energy measure did not run
  quit 1
end
let pre_b_fj = -1e15*(charge_vdd+charge_rise)*vdd_pin
let pre_b_input_ff = -1e15*charge_rise/vdd_pin

* power-down: keepers against 100 nA, precharge held off with PRE_B low
let bl_kept = -1
let blb_kept = -1
let gate_off = -1
meas tran bl_kept avg v(bl0) from=55n to=60n
meas tran blb_kept avg v(blb3) from=55n to=60n
meas tran gate_off find v(xdut.pre_gate) at=59n
if bl_kept < 0 or blb_kept < 0 or gate_off < 0
  echo error: power-down measure did not run
  quit 1
end
let keeper_drop = vdd_pin-bl_kept
if vdd_pin-blb_kept > keeper_drop
  let keeper_drop = vdd_pin-blb_kept
end
let keeper_drop_mv = 1000*keeper_drop
let forced_off_mv = 1000*(vdd_pin-gate_off)

echo restore_mv = $&restore_mv
echo equalize_mv = $&equalize_mv
echo develop_split_mv = $&develop_split_mv
echo pre_b_fj = $&pre_b_fj
echo pre_b_input_ff = $&pre_b_input_ff
echo keeper_drop_mv = $&keeper_drop_mv
echo forced_off_mv = $&forced_off_mv
.endc
.end
