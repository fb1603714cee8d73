* wake: power-down release to the first correct read at 200 MHz, worst of six release phases
.include ../design/column.spice
.include ../design/sense_array.spice

* four bitline pairs of one column, 60 fF each with a cell
.subckt column_bitlines BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL DATA DATA_B
cbl0 BL0 0 60f
cbl1 BL1 0 60f
cbl2 BL2 0 60f
cbl3 BL3 0 60f
cblb0 BLB0 0 60f
cblb1 BLB1 0 60f
cblb2 BLB2 0 60f
cblb3 BLB3 0 60f
xa0 BL0 WL m0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0 m0 DATA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1 BL1 WL m1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1 m1 DATA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 BL2 WL m2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 m2 DATA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 BL3 WL m3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 m3 DATA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab0 BLB0 WL mb0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb0 mb0 DATA_B 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab1 BLB1 WL mb1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb1 mb1 DATA_B 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab2 BLB2 WL mb2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb2 mb2 DATA_B 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xab3 BLB3 WL mb3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb3 mb3 DATA_B 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends column_bitlines

* release time, stepped over six phases of the read cycle that starts at 5 ns
.param release=5n

* supplies through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_ao supply_ao 0 {vdd_ao}
rsupply_ao supply_ao vdd_ao 1

* controls through 1 kohm with 50 ps edges, one read every 5 ns from 5 ns
vpd pd_source 0 pwl(0 {vdd_ao} {release} {vdd_ao} {release+50p} 0)
rpd pd_source pd 1k
vpreb preb_source 0 pulse({vdd} 0 5n 50p 50p 1.75n 5n)
rpreb preb_source pre_b 1k
vwl wl_source 0 pulse(0 {vdd} 6.8n 50p 50p 0.75n 5n)
rwl wl_source wl 1k
vsae sae_source 0 pulse(0 {vdd} 7.6n 50p 50p 2.15n 5n)
rsae sae_source sae 1k

* read k selects pair k mod 4
vsel0 sel0_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd})
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0)
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
rsel3 sel3_source sel3 1k

* stored data flips every read, during precharge
vdata data_source 0 pulse(0 {vdd} 10.9n 50p 50p 4.95n 10n)
rdata data_source data 1k
vdata_b data_b_source 0 pulse({vdd} 0 10.9n 50p 50p 4.95n 10n)
rdata_b data_b_source data_b 1k

* trim code 0, no calibration
vlow low_source 0 0
rcal low_source cal 1k
rts low_source ts 1k
rtm low_source tm 1k

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27 bl28 bl29 bl30 bl31
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28 blb29 blb30 blb31
+ cal ts ts ts ts ts ts ts ts
+ tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm tm
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sense_array

* even columns store the data on BL, odd columns on BLB
xarray0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl data data_b column_bitlines
xarray1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 wl data_b data column_bitlines
xarray2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 wl data data_b column_bitlines
xarray3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 wl data_b data column_bitlines
xarray4 bl16 bl17 bl18 bl19 blb16 blb17 blb18 blb19 wl data data_b column_bitlines
xarray5 bl20 bl21 bl22 bl23 blb20 blb21 blb22 blb23 wl data_b data column_bitlines
xarray6 bl24 bl25 bl26 bl27 blb24 blb25 blb26 blb27 wl data data_b column_bitlines
xarray7 bl28 bl29 bl30 bl31 blb28 blb29 blb30 blb31 wl data_b data column_bitlines

* DOUT port loads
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
.ic v(xdut.xcol0.vddv)=0 v(xdut.xcol1.vddv)=0 v(xdut.xcol2.vddv)=0 v(xdut.xcol3.vddv)=0
+ v(xdut.xcol4.vddv)=0 v(xdut.xcol5.vddv)=0 v(xdut.xcol6.vddv)=0 v(xdut.xcol7.vddv)=0

.control
set num_threads=1
let reads = 4
let worst = -1

foreach release 5n 5.3n 6n 6.8n 7.7n 9n
  alterparam release=$release
  reset
  save v(pd) v(vdd) v(vdd_ao) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
  + v(xdut.xcol0.vddv) v(xdut.xcol1.vddv) v(xdut.xcol2.vddv) v(xdut.xcol3.vddv)
  + v(xdut.xcol4.vddv) v(xdut.xcol5.vddv) v(xdut.xcol6.vddv) v(xdut.xcol7.vddv)
  tran 50p 25n

  * release edge and the levels it is judged by
  let ao_level = -1
  let t_release = -1
  meas tran ao_level find v(vdd_ao) at=1n
  let pd_half = ao_level/2
  meas tran t_release when v(pd)=$&pd_half fall=1
  if ao_level < 0 or t_release < 0
    echo error: release measure did not run
    quit 1
  end

  * every VDDV must still be empty at release
  foreach column 0 1 2 3 4 5 6 7
    let vddv_release = -1
    meas tran vddv_release find v(xdut.xcol{$column}.vddv) at=$&t_release
    if vddv_release < -0.05 or vddv_release > 0.05
      echo error: VDDV of column $column is not low at release
      quit 1
    end
  end

  * Reads are judged from the last back to find the first of an unbroken run of correct reads.
  * A column whose DOUT already held the right level (its power-up state) counts as correct
  * without a time. Neighbouring columns store opposite data, so every read has columns that
  * must toggle, and the last of them to cross sets the read's time.
  let first = reads
  let t_first = -1
  let k = reads-1
  let unbroken = 1
  while k >= 0
    if unbroken = 0
      break
    end
    let start = 5e-9+5e-9*k
    let t_fire = start+2.6e-9
    let t_end = start+4.8e-9
    let t_read = -1
    foreach column 0 1 2 3 4 5 6 7
      * read k of column c expects 1 when k + c is even (BLB pulled)
      let expect = 1-((k+$column)%2)
      let before = -1
      let after = -1
      meas tran before find v(dout$column) at=$&t_fire
      meas tran after find v(dout$column) at=$&t_end
      if before < -0.5 or after < -0.5
        echo error: DOUT measure did not run
        quit 1
      end
      let correct = 0
      let toggled = 0
      if expect = 1 and after > 0.9*ao_level
        let correct = 1
        let level = 0.9*ao_level
        if before < 0.5*ao_level
          let toggled = 1
        end
      end
      if expect = 0 and after < 0.1*ao_level
        let correct = 1
        let level = 0.1*ao_level
        if before > 0.5*ao_level
          let toggled = 1
        end
      end
      if correct = 0
        let unbroken = 0
      end
      if correct = 1 and toggled = 1
        let t_valid = -1
        meas tran t_valid when v(dout$column)=$&level cross=last from=$&t_fire to=$&t_end
        if t_valid < t_fire
          echo error: DOUT crossing of column $column not measured
          quit 1
        end
        if t_valid > t_read
          let t_read = t_valid
        end
      end
    end
    if unbroken = 1 and t_read < 0
      let unbroken = 0
    end
    if unbroken = 1
      let first = k
      let t_first = t_read
    end
    let k = k-1
  end

  if first = reads
    echo error: the last read after release at $release is not correct
    quit 1
  end
  let wake_phase = 1e9*(t_first-t_release)
  echo release $release first correct read $&first wake $&wake_phase ns
  if wake_phase > worst
    let worst = wake_phase
  end
end

* VDDV of column 0 in the last cycle of the last run, reading steadily
let vdd_level = -1
let vddv_low = -1
let vddv_mean = -1
meas tran vdd_level avg v(vdd) from=20n to=25n
meas tran vddv_low min v(xdut.xcol0.vddv) from=20n to=25n
meas tran vddv_mean avg v(xdut.xcol0.vddv) from=20n to=25n
if vdd_level < 0 or vddv_low < 0 or vddv_mean < 0
  echo error: VDDV measure did not run
  quit 1
end
let vddv_dip_mv = 1000*(vdd_level-vddv_low)
let vddv_droop_mv = 1000*(vdd_level-vddv_mean)
echo vddv_dip_mv = $&vddv_dip_mv
echo vddv_droop_mv = $&vddv_droop_mv

let wake_ns = worst
echo wake_ns = $&wake_ns
.endc
.end
