* small_input: SAE to DOUT at 0.1 mV either side of the trip point, code 0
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

* controls with 50 ps edges through 1 kohm, code 0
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
rts low_s ts 1k
rtm0 low_s tm0 1k
rtm1 low_s tm1 1k
rtm2 low_s tm2 1k
rtm3 low_s tm3 1k

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ cal ts tm0 tm1 tm2 tm3 dout column
cdout dout 0 10f

.option klu

.control
set num_threads=1
save v(sae) v(dout) v(vdd)

* One fire ignored after the operating point, 16 search reads over +-80 mV, then trip - 0.1 mV,
* trip + 0.1 mV and trip - 0.1 mV. Each read is taken at 4.95 ns, just before the next CLK edge,
* where the logic would take it. The step is held to 4.75 ps, because a step that divides the
* sources' 50 ps grid can add up to a stop time without landing on it exactly.
let searches = 16
let reads = searches + 4
let k = 0
while k < reads - 1
  let tstop = k * 5e-9 + 4.95e-9
  stop when time = $&tstop
  let k = k + 1
end
let tend = reads * 5e-9 - 0.05e-9
tran 5p $&tend 0 4.75p

let lo = -0.08
let hi = 0.08
let split = 0
let trip = 0
let wrong = 0
let lows = 0
let highs = 0
let k = 0
while k < reads
  let n = length(time) - 1
  if abs(time[n] - k * 5e-9 - 4.95e-9) > 1e-12
    echo "error: the run missed a read"
    quit 1
  end
  let level = v(vdd)[n]
  let half = level / 2
  let decision = v(dout)[n] gt half
  if k > 0 and k <= searches
    if decision
      let hi = split
      let highs = highs + 1
    else
      let lo = split
      let lows = lows + 1
    end
    let trip = (lo + hi) / 2
  end
  if k > searches
    if decision <> (k eq (searches + 2))
      let wrong = wrong + 1
    end
  end

  let split = (lo + hi) / 2
  if k >= searches
    let split = trip - 1e-4 + 2e-4 * (k eq (searches + 1))
  end
  let vp = level + split / 2
  let vn = level - split / 2
  alter vbl dc = $&vp
  alter vblb dc = $&vn
  if k < reads - 1
    resume
  end
  let k = k + 1
end

* no figure unless the search saw both answers and the three checked reads came out right
let trip_mv = 1000 * trip
let wrong_reads = wrong
print trip_mv wrong_reads
if lows = 0 or highs = 0
  echo "error: the search saw one answer only, so the trip lies outside +-80 mV"
  quit 1
end
if wrong > 0
  echo "error: a read at 0.1 mV from the trip came out wrong"
  quit 1
end
let rise_from = (searches + 2) * 5e-9
let fall_from = (searches + 3) * 5e-9
meas tran sae_rise when v(sae)=$&half rise=1 from=$&rise_from
meas tran dout_rise when v(dout)=$&half rise=1 from=$&rise_from
meas tran sae_fall when v(sae)=$&half rise=1 from=$&fall_from
meas tran dout_fall when v(dout)=$&half fall=1 from=$&fall_from
let rise_ns = (dout_rise - sae_rise) * 1e9
let fall_ns = (dout_fall - sae_fall) * 1e9
print rise_ns fall_ns
.endc
.end
