column_mux block bench: split transfer, select switching in precharge, select energy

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
.include ../../design/column_mux.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vgated gated 0 {vdd}
rgated gated vddv 1

* three read cycles: pair 0, then pair 1 selected early in precharge, then pair 2 selected late
vpreb preb_source 0 pwl(0 0 1.8n 0 1.85n {vdd} 5n {vdd} 5.05n 0 6.8n 0 6.85n {vdd} 10n {vdd} 10.05n 0 11.8n 0 11.85n {vdd})
rpreb preb_source preb 1k
vwl wl_source 0 pwl(0 0 1.8n 0 1.85n {vdd} 2.6n {vdd} 2.65n 0 6.8n 0 6.85n {vdd} 7.6n {vdd} 7.65n 0 11.8n 0 11.85n {vdd} 12.6n {vdd} 12.65n 0)
rwl wl_source wl 1k
vsel0 sel0_source 0 pwl(0 {vdd} 5.1n {vdd} 5.15n 0)
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 5.1n 0 5.15n {vdd} 11.3n {vdd} 11.35n 0)
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 pwl(0 0 11.3n 0 11.35n {vdd})
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 0
rsel3 sel3_source sel3 1k
vpdh pdh 0 0
vpdbh pdbh 0 {vdd}

xprecharge vdd 0 preb pdh pdbh bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 precharge_eq
xdut vdd vddv 0 sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sl slb column_mux

* bitlines
cbl0 bl0 0 60f
cbl1 bl1 0 60f
cbl2 bl2 0 60f
cbl3 bl3 0 60f
cblb0 blb0 0 60f
cblb1 blb1 0 60f
cblb2 blb2 0 60f
cblb3 blb3 0 60f

* cells of the row: pairs 0 and 2 pull BL, pairs 1 and 3 pull BLB
xa0 bl0 wl m0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0 m0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 blb1 wl m1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1 m1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 bl2 wl m2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 m2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 blb3 wl m3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 m3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch input pair as the SL and SLB load
xinp 0 sl 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn 0 slb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
save v(vdd) v(sl) v(slb) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) i(vgated) i(vsel2)
tran 2p 15n
let split_bl = v(blb0)-v(bl0)
let split_sl = v(slb)-v(sl)

* split transfer on pair 0
let bl_end = -1
let sl_end = 1
meas tran bl_end find split_bl at=2.6n
meas tran sl_end find split_sl at=2.6n
if bl_end < 0.01 or sl_end = 1
  echo error: pair 0 develop measure did not run or gave no split
  quit 1
end
let half = bl_end/2
let t_bl = -1
let t_sl = -1
meas tran t_bl when split_bl=$&half rise=1 from=1.8n
meas tran t_sl when split_sl=$&half rise=1 from=1.8n
if t_bl < 0 or t_sl < 0
  echo error: lag measure did not run
  quit 1
end
let lag_ps = 1e12*(t_sl-t_bl)
let split_loss_mv = 1000*(bl_end-sl_end)

* pair 1 must develop the other sign on SL
let sl_pair1 = 1
meas tran sl_pair1 find split_sl at=7.6n
if sl_pair1 = 1 or sl_pair1 > -0.01
  echo error: pair 1 did not reach SL and SLB
  quit 1
end

* selects switching early and late in precharge
let sl_early = 1
let sl_late = 1
let pair_early = 1
let pair_late = 1
let sl_vector = v(sl)-v(slb)
let pair1 = v(bl1)-v(blb1)
let pair2 = v(bl2)-v(blb2)
meas tran sl_early find sl_vector at=6.8n
meas tran pair_early find pair1 at=6.8n
meas tran sl_late find sl_vector at=11.8n
meas tran pair_late find pair2 at=11.8n
if sl_early = 1 or sl_late = 1 or pair_early = 1 or pair_late = 1
  echo error: select measure did not run
  quit 1
end
let disturb = abs(sl_early)
if abs(sl_late) > disturb
  let disturb = abs(sl_late)
end
if abs(pair_early) > disturb
  let disturb = abs(pair_early)
end
if abs(pair_late) > disturb
  let disturb = abs(pair_late)
end
let select_disturb_mv = 1000*disturb

* select energy of one change, from VDDV and from a SEL driver on VDD
let vdd_pin = -1
let charge_gated = 0
let charge_sel = 0
meas tran vdd_pin find v(vdd) at=10n
meas tran charge_gated integ i(vgated) from=10n to=15n
meas tran charge_sel integ i(vsel2) from=11.3n to=12.3n
if vdd_pin < 0 or charge_gated = 0 or charge_sel = 0
  echo error: energy measure did not run
  quit 1
end
let select_fj = -1e15*(charge_gated+charge_sel)*vdd_pin

echo lag_ps = $&lag_ps
echo split_loss_mv = $&split_loss_mv
echo select_disturb_mv = $&select_disturb_mv
echo select_fj = $&select_fj
.endc
.end
