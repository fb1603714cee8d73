* resolve: SAE to DOUT at a 50 mV split about the trip point, codes -15, 0 and +15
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

* trim code, starts at -15
vts ts_s 0 {vdd_ao}
vtm tm_s 0 {vdd_ao}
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

* per code: 12 search reads, then trip - step, trip + step, trip - step (50 mV)
let searches = 12
let step = 0.05
let perc = searches + 3
let reads = 3 * perc
let k = 0
while k < reads
  let tstop = k * 5e-9 + 4.75e-9
  stop when time = $&tstop
  let k = k + 1
end
let tend = reads * 5e-9 + 1e-9
let bottom = -0.1
let top = 0.1
let lo = bottom
let hi = top
let ones = 0
let zeros = 0
let split = 0
let trip = 0
let phase = 0
let code = 0
let failures = 0
let wrong = 0
let previous = 0
let worst = 0
tran 5p $&tend

let k = 0
while k < reads
  let n = length(time) - 1
  let level = v(vdd)[n]
  let half = v(vdd_ao)[n] / 2
  let out = v(dout)[n] / v(vdd_ao)[n]

  * search step
  if phase < searches
    if out > 0.5
      let hi = split
    else
      let lo = split
    end
    if out > 0.9
      let ones = ones + 1
    end
    if out < 0.1
      let zeros = zeros + 1
    end
    let trip = (lo + hi) / 2
  end

  * the search must have seen both decisions and ended inside its range
  if phase = searches - 1
    let trim = 15 * (code - 1)
    if ones = 0 or zeros = 0 or lo = bottom or hi = top
      echo "code $&trim: no trip inside -100 to +100 mV: $&ones reads at 1, $&zeros at 0"
      let failures = failures + 1
    else
      let trip_mv = 1000 * trip
      echo "code $&trim trip $&trip_mv mV"
    end
  end

  * Checked reads at a clean level. The delay is taken where this read and the one before it
  * were right, so DOUT must have crossed, once on each edge.
  if phase >= searches
    let correct = 0
    if phase = searches + 1
      if out > 0.9
        let correct = 1
      end
    else
      if out < 0.1
        let correct = 1
      end
    end
    if correct = 0
      let wrong = wrong + 1
    end
    if phase > searches and correct = 1 and previous = 1
      let from = k * 5e-9 + 2e-9
      let delay = -1
      meas tran delay trig v(sae) val=$&half td=$&from rise=1 targ v(dout) val=$&half td=$&from cross=1
      if delay <= 0
        echo "error: no DOUT edge after SAE in read $&k"
        quit 1
      end
      if delay > worst
        let worst = delay
      end
    end
    let previous = correct
  end

  * next read, the code changes after the last checked read
  let phase = phase + 1
  if phase = perc
    let phase = 0
    let code = code + 1
    let lo = bottom
    let hi = top
    let ones = 0
    let zeros = 0
    if code = 1
      alter vts dc = 0
      alter vtm dc = 0
    end
    if code = 2
      alter vts dc = 0
      let vao = v(vdd_ao)[n]
      alter vtm dc = $&vao
    end
  end
  let split = (lo + hi) / 2
  if phase = searches
    let split = trip - step
  end
  if phase = searches + 1
    let split = trip + step
  end
  if phase = searches + 2
    let split = trip - step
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

* a failed search or a wrong read leaves no delay to report
let wrong_reads = wrong
print wrong_reads
if wrong = 0 and failures = 0
  let delay_ns = worst * 1e9
  print delay_ns
end
.endc
.end
