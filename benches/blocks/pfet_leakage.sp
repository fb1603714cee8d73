pfet off-current per micrometre against channel length, the reason for l=0.3 on power-down devices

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

* gate and source at VDD, drain returned to ground through a 0 V source
vsupply vdd 0 {vdd}
xshort drain_short vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vshort drain_short 0 0
xmid drain_mid vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmid drain_mid 0 0
xlong drain_long vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlong drain_long 0 0

.control
set num_threads=1
tran 1n 20n
let short = -1
let mid = -1
let long = -1
meas tran short avg i(vshort) from=10n to=20n
meas tran mid avg i(vmid) from=10n to=20n
meas tran long avg i(vlong) from=10n to=20n
if short = -1 or mid = -1 or long = -1
  echo error: off-current measure did not run
  quit 1
end
let ioff_l015_na_um = 1e9*short
let ioff_l018_na_um = 1e9*mid
let ioff_l030_na_um = 1e9*long
echo ioff_l015_na_um = $&ioff_l015_na_um
echo ioff_l018_na_um = $&ioff_l018_na_um
echo ioff_l030_na_um = $&ioff_l030_na_um
.endc
.end
