* kickback: precharge energy of one column with the latch firing and with SAE held low
* gate level of a stored 1 in the bitline cells, about 70 mV at SAE at tt
.param cell_on = 0.845
.include ../design/power_gate.spice
.include ../design/precharge_eq.spice
.include ../design/column_mux.spice
.include ../design/sa_latch.spice
.include ../design/trim_array.spice

* supplies through 1 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vsao vao_s 0 {vdd_ao}
rsao vao_s vdd_ao 1

* Bitline cell of two minimum nfets. The data nfet's gate level for a stored 1 sets the cell
* current, so that no long channel dumps its charge on the bitline at the word-line edges.
.subckt bitcell bl wl data vss
xaccess bl wl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdata mid data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bitcell

* four pairs, alternating data, every pair develops on each word line pulse
vone one 0 {cell_on}
vzero zero 0 0
xcl0 bl0 wl zero 0 bitcell
xcr0 blb0 wl one 0 bitcell
xcl1 bl1 wl one 0 bitcell
xcr1 blb1 wl zero 0 bitcell
xcl2 bl2 wl zero 0 bitcell
xcr2 blb2 wl one 0 bitcell
xcl3 bl3 wl one 0 bitcell
xcr3 blb3 wl zero 0 bitcell
cbl0 bl0 0 60f
cblb0 blb0 0 60f
cbl1 bl1 0 60f
cblb1 blb1 0 60f
cbl2 bl2 0 60f
cblb2 blb2 0 60f
cbl3 bl3 0 60f
cblb3 blb3 0 60f

* controls with 50 ps edges through 1 kohm, read k selects pair k mod 4
vsae sae_s 0 pulse(0 {vdd} 2.6n 50p 50p 2.15n 5n)
rsae sae_s sae 1k
vpre pre_s 0 pulse(0 {vdd} 1.8n 50p 50p 2.95n 5n)
rpre pre_s pre_b 1k
vwl wl_s 0 pulse(0 {vdd} 1.8n 50p 50p 0.75n 5n)
rwl wl_s wl 100
vsel0 sel0_s 0 pulse(0 {vdd} 0.1n 50p 50p 4.95n 20n)
vsel1 sel1_s 0 pulse(0 {vdd} 5.1n 50p 50p 4.95n 20n)
vsel2 sel2_s 0 pulse(0 {vdd} 10.1n 50p 50p 4.95n 20n)
vsel3 sel3_s 0 pulse(0 {vdd} 15.1n 50p 50p 4.95n 20n)
rsel0 sel0_s sel0 1k
rsel1 sel1_s sel1 1k
rsel2 sel2_s sel2 1k
rsel3 sel3_s sel3 1k
vlow low_s 0 0
rpd low_s pd 1k
rcal low_s cal 1k

* trim code, set for each run
vts ts_s 0 0
vtm tm_s 0 0
rts ts_s ts 1k
rtm0 tm_s tm0 1k
rtm1 tm_s tm1 1k
rtm2 tm_s tm2 1k
rtm3 tm_s tm3 1k


* the column's blocks, the precharge on a supply of its own
vpre_supply vdd vdd_pre 0
xgate vdd vdd_ao vddv 0 pd pdh pdbh power_gate
xpre vdd_pre 0 pre_b pdh pdbh bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 precharge_eq
xmux vdd vddv 0 sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sl slb column_mux
xsa vddv vdd_ao 0 pd sae sl slb tp tq dout sa_latch
xtrim vdd_ao 0 ts tm0 tm1 tm2 tm3 cal tp tq trim_array
cwsl sl 0 2f
cwslb slb 0 2f
cdout dout 0 10f

.control
set num_threads=1
* defined before the first run, so that they outlive its plot
let pre_fire_fj = -1
let pre_idle_fj = -1
tran 10p 25n 0 20p
let p_pre = v(vdd) * i(vpre_supply)
let e_fire = -1
meas tran e_fire integ p_pre from=5n to=25n
if e_fire = -1
  echo "error: precharge energy measure did not run"
  quit 1
end
let pre_fire_fj = e_fire / 4 * 1e15

alter @vsae[pulse] = [ 0 0 2.6n 50p 50p 2.15n 5n ]
tran 10p 25n 0 20p
let p_pre = v(vdd) * i(vpre_supply)
let e_idle = -1
meas tran e_idle integ p_pre from=5n to=25n
if e_idle = -1
  echo "error: precharge energy measure did not run"
  quit 1
end
let pre_idle_fj = e_idle / 4 * 1e15
let swing = 0
meas tran swing max v(sae) from=5n to=25n
if swing > 0.1
  echo "error: SAE was not held low in the second run"
  quit 1
end
let kickback_fj = pre_fire_fj - pre_idle_fj
echo "pre_fire_fj = $&pre_fire_fj"
echo "pre_idle_fj = $&pre_idle_fj"
echo "kickback_fj = $&kickback_fj"
.endc
.end
