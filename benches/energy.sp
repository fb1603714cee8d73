* energy: read energy of one column, four reads cycling SEL, precharge of its four pairs included, worst of codes -15, 0, +15
* gate level of a stored 1 in the bitline cells, about 70 mV at SAE at tt
.param cell_on = 0.845
.include ../design/column.spice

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

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ cal ts tm0 tm1 tm2 tm3 dout column
cdout dout 0 10f

.control
set num_threads=1
let vao = @vsao[dc]
let failures = 0
let worst = 0
let vdd_fj = 0
let ao_fj = 0
let inputs_fj = 0

* One run a code. The first read settles the column and the next four are counted, each
* checked against its pair's data at the end of its cycle. The figures are defined before the
* first run so that they outlive its plot.
foreach code -15 0 15
  let sign = 0
  let magnitude = 0
  if $code < 0
    let sign = vao
  end
  if $code <> 0
    let magnitude = vao
  end
  alter vts dc = $&sign
  alter vtm dc = $&magnitude
  tran 10p 25n 0 20p

  let k = 1
  while k <= 4
    let at = k * 5e-9 + 4.75e-9
    let out = -1
    meas tran out find v(dout) at=$&at
    let level = v(vdd_ao)[length(time) - 1]
    let expected = 1 - k % 2
    let correct = 0
    if expected = 1 and out > 0.9 * level
      let correct = 1
    end
    if expected = 0 and out < 0.1 * level and out > -0.5
      let correct = 1
    end
    if correct = 0
      echo "wrong read: code $code read $&k gave DOUT = $&out V where $&expected was stored"
      let failures = failures + 1
    end
    let k = k + 1
  end

  * charge from each supply and the inputs over the counted reads
  let p_vdd = -v(vdd_s) * i(vsup)
  let p_ao = -v(vao_s) * i(vsao)
  let p_in = -v(sae_s) * i(vsae) - v(pre_s) * i(vpre) - v(sel0_s) * i(vsel0) - v(sel1_s) * i(vsel1) - v(sel2_s) * i(vsel2) - v(sel3_s) * i(vsel3)
  let e_vdd = -1
  let e_ao = -1
  let e_in = -1
  meas tran e_vdd integ p_vdd from=5n to=25n
  meas tran e_ao integ p_ao from=5n to=25n
  meas tran e_in integ p_in from=5n to=25n
  if e_vdd = -1 or e_ao = -1 or e_in = -1
    echo "error: code $code energy measure did not run"
    let failures = failures + 1
  end
  * split of the pair read in the first counted cycle, at SAE
  let bl_sae = -1
  let blb_sae = -1
  meas tran bl_sae find v(bl1) at=7.6n
  meas tran blb_sae find v(blb1) at=7.6n
  let split_mv = 1000 * abs(bl_sae - blb_sae)
  if bl_sae < 0 or blb_sae < 0 or split_mv < 55 or split_mv > 85
    echo "error: code $code split at SAE of $&split_mv mV is not near 70 mV"
    let failures = failures + 1
  end
  let code_fj = (e_vdd + e_ao + e_in) / 4 * 1e15
  echo "code $code read energy $&code_fj fJ, split at SAE $&split_mv mV"
  if code_fj > worst
    let worst = code_fj
    let vdd_fj = e_vdd / 4 * 1e15
    let ao_fj = e_ao / 4 * 1e15
    let inputs_fj = e_in / 4 * 1e15
  end
end

* a wrong read leaves no energy to report
if failures = 0
  echo "vdd_fj = $&vdd_fj"
  echo "ao_fj = $&ao_fj"
  echo "inputs_fj = $&inputs_fj"
  echo "read_fj = $&worst"
end
.endc
.end
