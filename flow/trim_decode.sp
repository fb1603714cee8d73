* trim array decode delay from the logic's port

* slow corner, the fast one uses ff, 1.98 and 105 (or -40) in the next three lines
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.param vao=1.62
.temp -40
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../design/trim_array.spice
.option num_threads=1

vao vdd_ao 0 {vao}
vss vss 0 0

* TS rises and falls with a magnitude of 8, then TM3 falls and rises with TS low
vts_in ts_in 0 pwl(0 0 1n 0 1.1n {vao} 6n {vao} 6.1n 0)
vtm3_in tm3_in 0 pwl(0 {vao} 11n {vao} 11.1n 0 16n 0 16.1n {vao})

* code bits through the logic's output buffers and 100 um of wire
xbts ts_in vss vss vdd_ao vdd_ao ts sky130_fd_sc_hd__buf_4
xbtm3 tm3_in vss vss vdd_ao vdd_ao tm3 sky130_fd_sc_hd__buf_4
cts ts 0 15f
ctm3 tm3 0 15f

vtm0 tm0 0 0
vtm1 tm1 0 0
vtm2 tm2 0 0
vcal cal 0 0
vtp tp 0 0.9
vtq tq 0 0.9
x1 vdd_ao vss ts tm0 tm1 tm2 tm3 cal tp tq trim_array

.control
tran 5p 21n
let half = 0.5 * v(vdd_ao)[0]
meas tran ts_rise_dp trig v(ts) val=half rise=1 targ v(x1.dp3) val=half td=1n rise=1
meas tran ts_rise_dq trig v(ts) val=half rise=1 targ v(x1.dq3) val=half td=1n fall=1
meas tran ts_fall_dp trig v(ts) val=half fall=1 targ v(x1.dp3) val=half td=6n fall=1
meas tran ts_fall_dq trig v(ts) val=half fall=1 targ v(x1.dq3) val=half td=6n rise=1
meas tran tm_fall_dp trig v(tm3) val=half fall=1 targ v(x1.dp3) val=half td=11n rise=1
meas tran tm_rise_dp trig v(tm3) val=half rise=1 targ v(x1.dp3) val=half td=16n fall=1
let decode_ns = 1e9 * max(max(max(ts_rise_dp, ts_rise_dq), max(ts_fall_dp, ts_fall_dq)), max(tm_fall_dp, tm_rise_dp))
print decode_ns
.endc
.end
