* held_code: trip point with a given trim code at the row temperature, after an optional check at 25 C
.include ../design/column.spice

* supplies through 1 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vsao vao_s 0 {vdd_ao}
rsao vao_s vdd_ao 1

* pair 0 driven by the split, 2 kohm into 60 fF bitlines
vbl bl_s 0 {vdd}
vblb blb_s 0 {vdd}
rbl bl_s bl0 2k
rblb blb_s blb0 2k
cbl0 bl0 0 60f
cblb0 blb0 0 60f

* idle pairs held precharged
vidle idle_s 0 {vdd}
ri1 idle_s bl1 2k
ri2 idle_s bl2 2k
ri3 idle_s bl3 2k
ri4 idle_s blb1 2k
ri5 idle_s blb2 2k
ri6 idle_s blb3 2k
cbl1 bl1 0 60f
cbl2 bl2 0 60f
cbl3 bl3 0 60f
cblb1 blb1 0 60f
cblb2 blb2 0 60f
cblb3 blb3 0 60f

* controls with 50 ps edges through 1 kohm
vsae sae_s 0 pulse(0 {vdd} 2.6n 50p 50p 2.15n 5n)
rsae sae_s sae 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vpre pre_s 0 {vdd}
rpre pre_s pre_b 1k
vsel sel_s 0 {vdd}
rsel sel_s sel0 1k
vlow low_s 0 0
rs1 low_s sel1 1k
rs2 low_s sel2 1k
rs3 low_s sel3 1k
rcal low_s cal 1k

* Search window and the 25 C check of the trip that a calibration run found with this code.
* A check margin of 0 leaves the check out.
.param search_center=0 search_span=0.1 search_steps=12 check_split=0 check_margin=0
.csparam search_center={search_center}
.csparam search_span={search_span}
.csparam search_steps={search_steps}
.csparam check_split={check_split}
.csparam check_margin={check_margin}
.csparam supply={vdd}

* trim code, sign and magnitude bits
.param trim_code=0
.param code_magnitude={abs(trim_code)}
vts ts_s 0 {trim_code < 0 ? vdd_ao : 0}
vtm0 tm0_s 0 {vdd_ao * (code_magnitude - 2 * floor(code_magnitude / 2))}
vtm1 tm1_s 0 {vdd_ao * (floor(code_magnitude / 2) - 2 * floor(code_magnitude / 4))}
vtm2 tm2_s 0 {vdd_ao * (floor(code_magnitude / 4) - 2 * floor(code_magnitude / 8))}
vtm3 tm3_s 0 {vdd_ao * floor(code_magnitude / 8)}
rts ts_s ts 1k
rtm0 tm0_s tm0 1k
rtm1 tm1_s tm1 1k
rtm2 tm2_s tm2 1k
rtm3 tm3_s tm3 1k

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ cal ts tm0 tm1 tm2 tm3 dout column
cdout dout 0 10f

.option klu

.control
set num_threads=1
save v(dout) v(vdd_ao)
set measure_temp = $temp

* Reads every 5 ns, each taken at 4.75 ns, and the next split applied in the reset phase. The
* first fire after the operating point is ignored, because it can be off by a few tenths of
* a millivolt. The step is held to 9.5 ps, because a step that divides the sources' 50 ps grid
* can add up to a stop time without landing on it exactly, and the stop is then passed.

* Check at 25 C: reads at the calibration trip minus, plus and minus the margin must give 0, 1, 0
if check_margin > 0
  option temp = 25
  let k = 0
  while k < 3
    let tstop = k * 5e-9 + 4.75e-9
    stop when time = $&tstop
    let k = k + 1
  end
  let split = check_split - check_margin
  let vp = supply + split / 2
  let vn = supply - split / 2
  alter vbl dc = $&vp
  alter vblb dc = $&vn
  tran 5p 19.75n 0 9.5p
  let wrong = 0
  let k = 0
  while k < 4
    let n = length(time) - 1
    if abs(time[n] - k * 5e-9 - 4.75e-9) > 1e-12
      echo "error: the run missed a read of the check"
      quit 1
    end
    if k > 0
      let decision = v(dout)[n] gt (v(vdd_ao)[n] / 2)
      if decision <> (k eq 2)
        let wrong = wrong + 1
      end
    end
    if k < 3
      let split = check_split - check_margin * (1 - 2 * (k eq 1))
      let vp = supply + split / 2
      let vn = supply - split / 2
      alter vbl dc = $&vp
      alter vblb dc = $&vn
      resume
    end
    let k = k + 1
  end
  if wrong > 0
    echo "error: the held code misses the calibration run's trip at 25 C, so the two runs did not simulate the same sample"
    quit 1
  end
  delete all
end

* Bisection over search_center +- search_span at the row temperature
option temp = $measure_temp
let k = 0
while k < search_steps
  let tstop = k * 5e-9 + 4.75e-9
  stop when time = $&tstop
  let k = k + 1
end
let tend = search_steps * 5e-9 + 4.75e-9
let split = search_center
let vp = supply + split / 2
let vn = supply - split / 2
alter vbl dc = $&vp
alter vblb dc = $&vn
tran 5p $&tend 0 9.5p
resume
let lo = search_center - search_span
let hi = search_center + search_span
let lows = 0
let highs = 0
let k = 0
while k < search_steps
  let n = length(time) - 1
  if abs(time[n] - k * 5e-9 - 9.75e-9) > 1e-12
    echo "error: the run missed a read of the search"
    quit 1
  end
  if v(dout)[n] > v(vdd_ao)[n] / 2
    let hi = split
    let highs = highs + 1
  else
    let lo = split
    let lows = lows + 1
  end
  let split = (lo + hi) / 2
  if k < search_steps - 1
    let vp = supply + split / 2
    let vn = supply - split / 2
    alter vbl dc = $&vp
    alter vblb dc = $&vn
    resume
  end
  let k = k + 1
end

* no figure unless the search saw both answers
if lows = 0 or highs = 0
  echo "error: the search saw one answer only, so the trip lies outside its window"
  quit 1
end
let held_mv = 1000 * split
print held_mv
.endc
.end
