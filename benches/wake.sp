* wake: power-down release to the first correct read at 200 MHz, release phase searched for the worst case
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

* release time, set by the search
.param release=5n

* supplies through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_ao supply_ao 0 {vdd_ao}
rsupply_ao supply_ao vdd_ao 1

* controls through 1 kohm with 50 ps edges, one read every 5 ns from 0
vpd pd_source 0 pwl(0 {vdd_ao} {release} {vdd_ao} {release+50p} 0)
rpd pd_source pd 1k
vpreb preb_source 0 pulse({vdd} 0 0 50p 50p 1.75n 5n)
rpreb preb_source pre_b 1k
vwl wl_source 0 pulse(0 {vdd} 1.8n 50p 50p 0.75n 5n)
rwl wl_source wl 1k
vsae sae_source 0 pulse(0 {vdd} 2.6n 50p 50p 2.15n 5n)
rsae sae_source sae 1k

* read k selects pair k mod 4
vsel0 sel0_source 0 pwl(0 {vdd} 5.1n {vdd} 5.15n 0 20.1n 0 20.15n {vdd})
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 5.1n 0 5.15n {vdd} 10.1n {vdd} 10.15n 0)
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 pwl(0 0 10.1n 0 10.15n {vdd} 15.1n {vdd} 15.15n 0)
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 pwl(0 0 15.1n 0 15.15n {vdd} 20.1n {vdd} 20.15n 0)
rsel3 sel3_source sel3 1k

* stored data flips every read, during precharge
vdata data_source 0 pulse(0 {vdd} 5.9n 50p 50p 4.95n 10n)
rdata data_source data 1k
vdata_b data_b_source 0 pulse({vdd} 0 5.9n 50p 50p 4.95n 10n)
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

* Columns 0 to 3 read data that flips every read, even columns on BL and odd on BLB. Columns 4
* and 5 read data that flips every second read, and columns 6 and 7 hold 1 and 0. Whether a
* failed read 1 comes out right too late, inverted, or with the data of read 0 left on the
* bitlines, some column must still toggle in read 2.
vone one 0 {vdd}
vzero zero 0 0
vslow slow_source 0 pulse(0 {vdd} 10.9n 50p 50p 9.95n 20n)
rslow slow_source slow 1k
vslow_b slow_b_source 0 pulse({vdd} 0 10.9n 50p 50p 9.95n 20n)
rslow_b slow_b_source slow_b 1k
xarray0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl data data_b column_bitlines
xarray1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 wl data_b data column_bitlines
xarray2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 wl data data_b column_bitlines
xarray3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 wl data_b data column_bitlines
xarray4 bl16 bl17 bl18 bl19 blb16 blb17 blb18 blb19 wl slow slow_b column_bitlines
xarray5 bl20 bl21 bl22 bl23 blb20 blb21 blb22 blb23 wl slow_b slow column_bitlines
xarray6 bl24 bl25 bl26 bl27 blb24 blb25 blb26 blb27 wl zero one column_bitlines
xarray7 bl28 bl29 bl30 bl31 blb28 blb29 blb30 blb31 wl one zero column_bitlines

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

* Read 1 fires at 7.6 ns. Released at 2.7 ns it must read correctly, and released at 7.6 ns it
* cannot. We bisect the release between them to 19 ps for the latest release at which read 1 is
* still right. Just after that point read 2 is the first correct read, and the wake is longest.
let first_fire = 7.6e-9
let lo = 2.7e-9
let hi = first_fire
let bisections = 8
let runs = bisections + 2
let failures = 0
let wake = -1
let vddv_dip_mv = -1
let vddv_droop_mv = -1
let step = 0
while step < runs
  let release = (lo + hi) / 2
  let reads = 2
  if step = 0
    let release = lo
  end
  if step = runs - 1
    let release = hi
    let reads = 4
  end
  alterparam release = $&release
  reset
  save v(pd) v(sae) v(vdd) v(vdd_ao) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
  + v(xdut.xcol0.vddv) v(xdut.xcol1.vddv) v(xdut.xcol2.vddv) v(xdut.xcol3.vddv)
  + v(xdut.xcol4.vddv) v(xdut.xcol5.vddv) v(xdut.xcol6.vddv) v(xdut.xcol7.vddv)
  let tend = reads * 5e-9
  tran 50p $&tend

  * release edge and the levels it is judged by
  let ao_level = -1
  let t_release = -1
  meas tran ao_level find v(vdd_ao) at=1n
  let pd_half = ao_level / 2
  meas tran t_release when v(pd)=$&pd_half fall=1
  if ao_level < 0 or t_release < 0
    echo "error: release measure did not run"
    quit 1
  end

  * every VDDV empty at release, every DOUT low until read 1 fires
  foreach column 0 1 2 3 4 5 6 7
    let vddv_release = -1
    let dout_high = -1
    meas tran vddv_release find v(xdut.xcol{$column}.vddv) at=$&t_release
    meas tran dout_high max v(dout$column) from=$&t_release to=$&first_fire
    if vddv_release = -1 or dout_high = -1
      echo "error: VDDV or DOUT measure did not run"
      quit 1
    end
    if vddv_release < -0.05 or vddv_release > 0.05
      echo "VDDV of column $column is not low at release"
      let failures = failures + 1
    end
    if dout_high > 0.1 * ao_level
      echo "DOUT$column rises to $&dout_high V before the first read after release at $&t_release s"
      let failures = failures + 1
    end
  end

  * Reads are judged from the last back, to find the first of an unbroken run of correct
  * reads. A column whose DOUT already held the right level counts as correct without a time,
  * and the last of the columns that toggle to cross sets the read's time. A read in which no
  * column toggles has no time and does not count.
  let first = reads
  let t_first = -1
  let k = reads - 1
  let unbroken = 1
  while k >= 1
    if unbroken = 0
      break
    end
    let start = 5e-9 * k
    let t_fire = start + 2.6e-9
    let t_end = start + 4.75e-9
    let t_read = -1
    foreach column 0 1 2 3 4 5 6 7
      * read k expects 1 where BLB is pulled
      let expect = 1 - ((k + $column) % 2)
      if $column >= 4
        let expect = 1 - ((floor(k / 2) + $column) % 2)
      end
      if $column >= 6
        let expect = 1 - ($column % 2)
      end
      let before = -1
      let after = -1
      meas tran before find v(dout$column) at=$&t_fire
      meas tran after find v(dout$column) at=$&t_end
      if before < -0.5 or after < -0.5
        echo "error: DOUT measure did not run"
        quit 1
      end
      let correct = 0
      let toggled = 0
      if expect = 1 and after > 0.9 * ao_level
        let correct = 1
        let level = 0.9 * ao_level
        if before < 0.5 * ao_level
          let toggled = 1
        end
      end
      if expect = 0 and after < 0.1 * ao_level
        let correct = 1
        let level = 0.1 * ao_level
        if before > 0.5 * ao_level
          let toggled = 1
        end
      end
      if correct = 0
        let unbroken = 0
      end
      if correct = 1 and toggled = 1
        let t_valid = -1
        meas tran t_valid when v(dout$column)=$&level cross=last from=$&t_fire to=$&t_end
        * A crossing in the last partial step before t_end escapes the measure. DOUT is past the
        * level at t_end, so t_end bounds the crossing from above.
        if t_valid < t_fire
          let t_valid = t_end
        end
        if t_valid > t_read
          let t_read = t_valid
        end
      end
    end
    if unbroken = 1 and t_read < 0
      echo "read $&k is right but no DOUT toggled, so it has no time"
      let unbroken = 0
    end
    if unbroken = 1
      let first = k
      let t_first = t_read
    end
    let k = k - 1
  end
  let read_1 = 0
  if first = 1
    let read_1 = 1
  end
  let release_ns = 1e9 * release
  echo "release at $&release_ns ns: first correct read $&first"

  * search
  if step = 0 and read_1 = 0
    echo "read 1 is wrong even when released 4.9 ns before it fires"
    let failures = failures + 1
    break
  end
  if step > 0 and step < runs - 1
    if read_1 = 1
      let lo = release
    else
      let hi = release
    end
  end

  * the run just after the flip gives the wake and the supply of column 0 reading steadily
  if step = runs - 1
    if read_1 = 1 or first = reads
      echo "no correct read follows a failed read 1 when released at $&release_ns ns"
      let failures = failures + 1
    else
      let wake = 1e9 * (t_first - t_release)
      echo "read $&first is the first correct read, $&wake ns after release"
    end
    let vdd_level = -1
    let vddv_low = -1
    let vddv_mean = -1
    meas tran vdd_level avg v(vdd) from=15n to=20n
    meas tran vddv_low min v(xdut.xcol0.vddv) from=15n to=20n
    meas tran vddv_mean avg v(xdut.xcol0.vddv) from=15n to=20n
    if vdd_level < 0 or vddv_low < 0 or vddv_mean < 0
      echo "error: VDDV measure did not run"
      quit 1
    end
    let vddv_dip_mv = 1000 * (vdd_level - vddv_low)
    let vddv_droop_mv = 1000 * (vdd_level - vddv_mean)
  end
  let step = step + 1
end

* a DOUT that rose in a wake, or a search without its flip, leaves no wake to report
if failures = 0
  let latest_ns = 1e9 * lo
  echo "latest release with read 1 right = $&latest_ns ns"
  echo "vddv_dip_mv = $&vddv_dip_mv"
  echo "vddv_droop_mv = $&vddv_droop_mv"
  echo "wake_ns = $&wake"
end
.endc
.end
