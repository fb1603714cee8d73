* core: trim steps of the drawn core at the major carry, codes 0, 7, 8 and 15
.include ../design/sa_latch.spice
.include ../design/trim_array.spice

* supplies through 1 ohm, VDDV straight from the supply as the header would hold it
vsup vdd_s 0 {vdd}
rsup vdd_s vddv 1
vsao vao_s 0 {vdd_ao}
rsao vao_s vdd_ao 1

* inputs through 2 kohm into 60 fF of bitline
vinp inp_s 0 {vdd}
vinn inn_s 0 {vdd}
rinp inp_s inp 2k
rinn inn_s inn 2k
cinp inp 0 60f
cinn inn 0 60f

* controls with 50 ps edges through 1 kohm
vsae sae_s 0 pulse(0 {vdd} 2.6n 50p 50p 2.15n 5n)
rsae sae_s sae 1k
vlow low_s 0 0
rpd low_s pd 1k
rcal low_s cal 1k

* trim code, changed between searches
vts ts_s 0 0
vtm0 tm0_s 0 0
vtm1 tm1_s 0 0
vtm2 tm2_s 0 0
vtm3 tm3_s 0 0
rts ts_s ts 1k
rtm0 tm0_s tm0 1k
rtm1 tm1_s tm1 1k
rtm2 tm2_s tm2 1k
rtm3 tm3_s tm3 1k

xlatch vddv vdd_ao 0 pd sae inp inn tp tq dout sa_latch
xtrim vdd_ao 0 ts tm0 tm1 tm2 tm3 cal tp tq trim_array
cdout dout 0 10f

.control
set num_threads=1
* per code one read to settle the new code, then 12 reads of a split search
let searches = 12
let perc = searches + 1
let codes = 4
let reads = codes * perc
let k = 0
while k < reads
  let tstop = k * 5e-9 + 4.75e-9
  stop when time = $&tstop
  let k = k + 1
end
let tend = reads * 5e-9 + 1e-9
save v(dout) v(vddv) v(vdd_ao)
tran 5p $&tend 0 20p

let trips = vector(codes)
let lows = 0
let highs = 0
let lo = -0.12
let hi = 0.12
let split = 0
let phase = 0
let code = 0
let k = 0
while k < reads
  let n = length(time) - 1
  let level = v(vddv)[n]
  if phase > 0
    if v(dout)[n] > v(vdd_ao)[n] / 2
      let hi = split
      let highs = highs + 1
    else
      let lo = split
      let lows = lows + 1
    end
  end
  let phase = phase + 1
  if phase = perc
    * a trip at the edge of the window or a search that saw one answer only gives no figure
    if lows = 0 or highs = 0 or hi - lo > 0.001 or abs(split) > 0.115
      echo "error: the split search at code step $&code did not bracket a trip"
      quit 1
    end
    let trips[code] = (lo + hi) / 2
    let code = code + 1
    let phase = 0
    let lows = 0
    let highs = 0
    let lo = -0.12
    let hi = 0.12
    let ao = v(vdd_ao)[n]
    if code = 1
      alter vtm0 dc = $&ao
      alter vtm1 dc = $&ao
      alter vtm2 dc = $&ao
    end
    if code = 2
      alter vtm0 dc = 0
      alter vtm1 dc = 0
      alter vtm2 dc = 0
      alter vtm3 dc = $&ao
    end
    if code = 3
      alter vtm0 dc = $&ao
      alter vtm1 dc = $&ao
      alter vtm2 dc = $&ao
    end
    let split = 0
  else
    if phase > 1
      let split = (lo + hi) / 2
    end
  end
  let vp = level + split / 2
  let vn = level - split / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  if k < reads - 1
    resume
  end
  let k = k + 1
end

let step_mv = 1000 * (trips[3] - trips[0]) / 15
let carry_mv = 1000 * (trips[2] - trips[1])
let carry_steps = carry_mv / step_mv
print step_mv carry_mv carry_steps
.endc
.end
