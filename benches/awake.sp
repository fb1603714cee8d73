* awake: always-on current of the eight columns while powered up and idle, DOUT at both levels
.include ../design/column.spice
.include ../design/sense_array.spice

* supplies through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_ao supply_ao 0 {vdd_ao}
rsupply_ao supply_ao vdd_ao 1

* Two reads set DOUT: even columns read 1, odd columns 0, then the columns idle in precharge.
* Every bitline pair is driven through 2 kohm, 200 mV apart during the reads: more than the
* full trim range (55 mV at ff, 1.62 V), so a code of +-15 cannot turn a read.
vhigh high 0 {vdd}
vpair pair 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd-0.2} 16n {vdd-0.2} 16.05n {vdd})

* controls through 1 kohm with 50 ps edges
vpd pd_source 0 0
rpd pd_source pd 1k
vpreb preb_source 0 pwl(0 0 1.8n 0 1.85n {vdd} 6.8n {vdd} 6.85n 0 11.8n 0 11.85n {vdd} 16.8n {vdd} 16.85n 0)
rpreb preb_source pre_b 1k
vsae sae_source 0 pwl(0 0 2.6n 0 2.65n {vdd} 4.8n {vdd} 4.85n 0 12.6n 0 12.65n {vdd} 14.8n {vdd} 14.85n 0)
rsae sae_source sae 1k
rsel0 high sel0 1k
vlow low 0 0
rsel1 low sel1 1k
rsel2 low sel2 1k
rsel3 low sel3 1k
rcal low cal 1k

* trim codes: +15 on even columns, -15 on odd ones, so every driver sits in both states somewhere
vcode code 0 {vdd_ao}
rts0 low ts0 1k
rts1 code ts1 1k
rts2 low ts2 1k
rts3 code ts3 1k
rts4 low ts4 1k
rts5 code ts5 1k
rts6 low ts6 1k
rts7 code ts7 1k
rtm code tm 1k

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ cal ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7
+ tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sense_array

* pair 0 of each column carries the split, the other pairs sit at VDD
rb0 high bl0 2k
rbb0 pair blb0 2k
rb4 pair bl4 2k
rbb4 high blb4 2k
rb8 high bl8 2k
rbb8 pair blb8 2k
rb12 pair bl12 2k
rbb12 high blb12 2k
rb16 high bl16 2k
rbb16 pair blb16 2k
rb20 pair bl20 2k
rbb20 high blb20 2k
rb24 high bl24 2k
rbb24 pair blb24 2k
rb28 pair bl28 2k
rbb28 high blb28 2k
cb0 bl0 0 60f
cbb0 blb0 0 60f
cb4 bl4 0 60f
cbb4 blb4 0 60f
cb8 bl8 0 60f
cbb8 blb8 0 60f
cb12 bl12 0 60f
cbb12 blb12 0 60f
cb16 bl16 0 60f
cbb16 blb16 0 60f
cb20 bl20 0 60f
cbb20 blb20 0 60f
cb24 bl24 0 60f
cbb24 blb24 0 60f
cb28 bl28 0 60f
cbb28 blb28 0 60f
.subckt idle_pairs BL1 BL2 BL3 BLB1 BLB2 BLB3 SUPPLY
r1 SUPPLY BL1 2k
r2 SUPPLY BL2 2k
r3 SUPPLY BL3 2k
r4 SUPPLY BLB1 2k
r5 SUPPLY BLB2 2k
r6 SUPPLY BLB3 2k
c1 BL1 0 60f
c2 BL2 0 60f
c3 BL3 0 60f
c4 BLB1 0 60f
c5 BLB2 0 60f
c6 BLB3 0 60f
.ends idle_pairs
xidle0 bl1 bl2 bl3 blb1 blb2 blb3 high idle_pairs
xidle1 bl5 bl6 bl7 blb5 blb6 blb7 high idle_pairs
xidle2 bl9 bl10 bl11 blb9 blb10 blb11 high idle_pairs
xidle3 bl13 bl14 bl15 blb13 blb14 blb15 high idle_pairs
xidle4 bl17 bl18 bl19 blb17 blb18 blb19 high idle_pairs
xidle5 bl21 bl22 bl23 blb21 blb22 blb23 high idle_pairs
xidle6 bl25 bl26 bl27 blb25 blb26 blb27 high idle_pairs
xidle7 bl29 bl30 bl31 blb29 blb30 blb31 high idle_pairs

* DOUT port loads
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f

.control
set num_threads=1
save i(vsupply) i(vsupply_ao) v(vdd_ao) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
tran 0.5n 320n 0 0.5n

* each column must hold the data of the second read, even columns 1 and odd ones 0
let ao_level = -1
meas tran ao_level avg v(vdd_ao) from=300n to=320n
if ao_level < 0
  echo error: supply measure did not run
  quit 1
end
foreach column 0 1 2 3 4 5 6 7
  let level = -1
  meas tran level find v(dout$column) at=320n
  if level < -0.5
    echo error: DOUT measure did not run
    quit 1
  end
  let expect = 1 - ($column % 2)
  if expect = 1 and level < 0.9 * ao_level
    echo error: DOUT of column $column is not high
    quit 1
  end
  if expect = 0 and level > 0.1 * ao_level
    echo error: DOUT of column $column is not low
    quit 1
  end
end

* currents for benches/leakage_window.py, which takes the steady figure
set wr_singlescale
set wr_vecnames
wrdata awake_currents.txt i(vsupply) i(vsupply_ao)
.endc
.end
