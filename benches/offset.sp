* offset: untrimmed input offset of one column, split found by successive approximation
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
rts low_s ts 1k
rtm0 low_s tm0 1k
rtm1 low_s tm1 1k
rtm2 low_s tm2 1k
rtm3 low_s tm3 1k

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ cal ts tm0 tm1 tm2 tm3 dout column
cdout dout 0 10f

.control
set num_threads=1

* one read every 5 ns, DOUT taken at 4.75 ns, the next split applied during reset
let reads = 11
let k = 0
while k < reads
  let tstop = k * 5e-9 + 4.75e-9
  stop when time = $&tstop
  let k = k + 1
end
let tend = reads * 5e-9
let bottom = -0.08
let top = 0.08
let lo = bottom
let hi = top
let split = 0
let ones = 0
let zeros = 0
tran 5p $&tend 0 10p

* bisection on the split
let k = 0
while k < reads
  let n = length(time) - 1
  let level = v(vdd)[n]
  let out = v(dout)[n] / v(vdd_ao)[n]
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
  let k = k + 1
  if k < reads
    let split = (lo + hi) / 2
    let vp = level + split / 2
    let vn = level - split / 2
    alter vbl dc = $&vp
    alter vblb dc = $&vn
    resume
  end
end

* A stuck DOUT or a trip beyond the range leaves one side of the interval at its end.
let trip = (lo + hi) / 2
if ones = 0 or zeros = 0 or lo = bottom or hi = top
  echo "no trip inside -80 to +80 mV: $&ones reads at 1, $&zeros at 0, last interval $&lo to $&hi V"
else
  let untrimmed_mv = 1000 * trip
  print untrimmed_mv
end
.endc
.end
