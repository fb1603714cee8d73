* leakage: power-down current of the eight gated columns, header sees the full supply

* The column of design/column.spice with its three VDD_AO loads brought out apart: the power
* gate's PD inverter, the latch's output stage and the trim drivers. The eight columns then
* share one feed for each, which measures them apart.
.subckt column_split VDD VDD_AO_GATE VDD_AO_LATCH VDD_AO_TRIM VSS PD PRE_B SAE SEL0 SEL1 SEL2 SEL3
+ BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CAL TS TM0 TM1 TM2 TM3 DOUT
xgate VDD VDD_AO_GATE VDDV VSS PD PDH PDBH power_gate
xpre VDD VSS PRE_B PDH PDBH BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 precharge_eq
xmux VDD VDDV VSS SEL0 SEL1 SEL2 SEL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL SLB column_mux
xsa VDDV VDD_AO_LATCH VSS PD SAE SL SLB TP TQ DOUT sa_latch
xtrim VDD_AO_TRIM VSS TS TM0 TM1 TM2 TM3 CAL TP TQ trim_array
cwsl SL VSS 2.0f
cwslb SLB VSS 2.0f
cwv VDDV VSS 5.0f
.ends column_split

* four bitline pairs of one column, 60 fF each with a cell, returning through CELLS
.subckt column_bitlines BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL DATA DATA_B CELLS
cbl0 BL0 0 60f
cbl1 BL1 0 60f
cbl2 BL2 0 60f
cbl3 BL3 0 60f
cblb0 BLB0 0 60f
cblb1 BLB1 0 60f
cblb2 BLB2 0 60f
cblb3 BLB3 0 60f
xa0 BL0 WL m0 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0 m0 DATA CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 BL1 WL m1 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1 m1 DATA CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 BL2 WL m2 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 m2 DATA CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 BL3 WL m3 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 m3 DATA CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab0 BLB0 WL mb0 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb0 mb0 DATA_B CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab1 BLB1 WL mb1 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb1 mb1 DATA_B CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab2 BLB2 WL mb2 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb2 mb2 DATA_B CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab3 BLB3 WL mb3 CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb3 mb3 DATA_B CELLS CELLS sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends column_bitlines

* supplies through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_ao supply_ao 0 {vdd_ao}
rsupply_ao supply_ao vdd_ao 1

* always-on feeds, measured
vao_gate vdd_ao ao_gate 0
vao_latch vdd_ao ao_latch 0
vao_trim vdd_ao ao_trim 0

* array ground return, measured
vcells cells 0 0

* controls through 1 kohm: powered down, precharge idle, pair 0 selected, trim code 0
vpd pd_source 0 {vdd_ao}
rpd pd_source pd 1k
vhigh high_source 0 {vdd}
rpreb high_source pre_b 1k
rsel0 high_source sel0 1k
vlow low_source 0 0
rsae low_source sae 1k
rsel1 low_source sel1 1k
rsel2 low_source sel2 1k
rsel3 low_source sel3 1k
rwl low_source wl 1k
rcal low_source cal 1k
rts0 low_source ts0 1k
rts1 low_source ts1 1k
rts2 low_source ts2 1k
rts3 low_source ts3 1k
rts4 low_source ts4 1k
rts5 low_source ts5 1k
rts6 low_source ts6 1k
rts7 low_source ts7 1k
rtm low_source tm 1k

* stored data: BL cells hold the pull-down on
vdata data 0 {vdd}
vdata_b data_b 0 0

* the eight columns of design/sense_array.spice
xcol0 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cal ts0 tm tm tm tm dout0 column_split
xcol1 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 cal ts1 tm tm tm tm dout1 column_split
xcol2 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 cal ts2 tm tm tm tm dout2 column_split
xcol3 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 cal ts3 tm tm tm tm dout3 column_split
xcol4 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl16 bl17 bl18 bl19 blb16 blb17 blb18 blb19 cal ts4 tm tm tm tm dout4 column_split
xcol5 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl20 bl21 bl22 bl23 blb20 blb21 blb22 blb23 cal ts5 tm tm tm tm dout5 column_split
xcol6 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl24 bl25 bl26 bl27 blb24 blb25 blb26 blb27 cal ts6 tm tm tm tm dout6 column_split
xcol7 vdd ao_gate ao_latch ao_trim 0 pd pre_b sae sel0 sel1 sel2 sel3 bl28 bl29 bl30 bl31 blb28 blb29 blb30 blb31 cal ts7 tm tm tm tm dout7 column_split

xarray0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl data data_b cells column_bitlines
xarray1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 wl data data_b cells column_bitlines
xarray2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 wl data data_b cells column_bitlines
xarray3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 wl data data_b cells column_bitlines
xarray4 bl16 bl17 bl18 bl19 blb16 blb17 blb18 blb19 wl data data_b cells column_bitlines
xarray5 bl20 bl21 bl22 bl23 blb20 blb21 blb22 blb23 wl data data_b cells column_bitlines
xarray6 bl24 bl25 bl26 bl27 blb24 blb25 blb26 blb27 wl data data_b cells column_bitlines
xarray7 bl28 bl29 bl30 bl31 blb28 blb29 blb30 blb31 wl data data_b cells column_bitlines

* DOUT wire estimates to the macro edge, then the port loads
cwd0 dout0 0 3.0f
cwd1 dout1 0 3.0f
cwd2 dout2 0 3.0f
cwd3 dout3 0 3.0f
cwd4 dout4 0 3.0f
cwd5 dout5 0 3.0f
cwd6 dout6 0 3.0f
cwd7 dout7 0 3.0f
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f

* VDDV starts from 0 V. The operating point puts every other gated node at its level for an
* empty VDDV, and the keepers set the bitlines.
.ic v(xcol0.vddv)=0 v(xcol1.vddv)=0 v(xcol2.vddv)=0 v(xcol3.vddv)=0
+ v(xcol4.vddv)=0 v(xcol5.vddv)=0 v(xcol6.vddv)=0 v(xcol7.vddv)=0

.control
set num_threads=1
save i(vsupply) i(vsupply_ao) i(vcells) i(vao_gate) i(vao_latch) i(vao_trim) v(vdd) v(bl0) v(blb31)
+ v(xcol0.vddv) v(xcol3.vddv) v(xcol7.vddv) v(xcol0.xmux.sel_b1) v(xcol7.xmux.sel_b1)
+ v(dout0) v(dout7)
tran 0.5n 300n

* sentinels catch a measure that did not run
let vddv_start = -1
let vddv_end = -1
let gated_start = -1
let vdd_pin = -1
let bl_level = -1
meas tran vddv_start max v(xcol0.vddv) from=0 to=1n
meas tran vddv_end max v(xcol7.vddv) from=299n to=300n
meas tran gated_start max v(xcol0.xmux.sel_b1) from=0 to=1n
meas tran vdd_pin avg v(vdd) from=200n to=300n
meas tran bl_level avg v(bl0) from=200n to=300n
if vddv_start < 0 or vddv_end < 0 or gated_start < 0 or vdd_pin < 0 or bl_level < 0
  echo error: level measure did not run
  quit 1
end
if vddv_start > 0.05 or gated_start > 0.05
  echo error: VDDV or a gated node did not start at 0 V
  quit 1
end
if vddv_end > 0.1
  echo error: VDDV rose during the run, the header no longer sees the full supply
  quit 1
end

* DOUT is held low on VDD_AO while PD is high
let dout_high = -1
let dout_high7 = -1
meas tran dout_high max v(dout0) from=0 to=300n
meas tran dout_high7 max v(dout7) from=0 to=300n
if dout_high < -0.5 or dout_high7 < -0.5
  echo error: DOUT measure did not run
  quit 1
end
if dout_high > 0.1 or dout_high7 > 0.1
  echo error: DOUT rose in power-down
  quit 1
end

* currents for benches/leakage.py, which takes the steady figures
set wr_singlescale
set wr_vecnames
wrdata leakage_currents.txt i(vsupply) i(vsupply_ao) i(vcells) i(vao_gate) i(vao_latch) i(vao_trim)

let bitline_drop_mv = 1000*(vdd_pin-bl_level)
echo bitline_drop_mv = $&bitline_drop_mv
.endc
.end
