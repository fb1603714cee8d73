* trim_residual: calibration by the trim logic, then the residual offset, in one transient
.include ../design/column.spice
.include ../rtl/trim_sar_cosim.spice

* supplies through 1 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vsao vao_s 0 {vdd_ao}
rsao vao_s vdd_ao 1

* Split forced onto pair 0 through calibration, 0 for a calibration on shorted bitlines.
* A forced split needs PRE_B high, or the equalizer would short it.
.param forced_split=0
.csparam forced_split={forced_split}

* pair 0 driven by the split, 2 kohm into 60 fF bitlines
vbl bl_s 0 {vdd + forced_split / 2}
vblb blb_s 0 {vdd - forced_split / 2}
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

* Controls with 50 ps edges through 1 kohm. Reset and request come as early as the logic takes
* them, so the search starts at the edge at 65 ns, and SAE first fires in the cycle before it.
vclk clk_s 0 pulse(0 {vdd_ao} 0 50p 50p 2.45n 5n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2n 0 2.05n {vdd_ao})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 2n 0 2.05n {vdd_ao})
rstart start_s cal_start 1k
vsae sae_s 0 pulse(0 {vdd} 62.6n 50p 50p 2.15n 5n)
rsae sae_s sae 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vpre pre_s 0 {forced_split == 0 ? 0 : vdd}
rpre pre_s pre_b 1k
vsel sel_s 0 {vdd}
rsel sel_s sel0 1k
vlow low_s 0 0
rs1 low_s sel1 1k
rs2 low_s sel2 1k
rs3 low_s sel3 1k
rd1 low_s d1 1k
rd2 low_s d2 1k
rd3 low_s d3 1k
rd4 low_s d4 1k
rd5 low_s d5 1k
rd6 low_s d6 1k
rd7 low_s d7 1k
rshift low_s trim_shift 1k
rdi low_s trim_di 1k

* trim logic, the other seven columns read 0
xlogic clk rst_n cal_start pd dout d1 d2 d3 d4 d5 d6 d7 trim_shift trim_di cal cal_done
+ ts t1 t2 t3 t4 t5 t6 t7
+ tm0 tm1 tm2 tm3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 trim_do vdd_ao 0 trim_sar_cosim
ctrim_do trim_do 0 5f

xdut vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ cal ts tm0 tm1 tm2 tm3 dout column
cdout dout 0 10f

.option klu

.control
set num_threads=1
save v(dout) v(cal_done) v(ts) v(tm0) v(tm1) v(tm2) v(tm3) v(vdd) v(vdd_ao)

* CAL_DONE comes 35 edges into the run. Then one read a cycle bisects +-16 mV about the forced
* split in 9 steps, 0.0625 mV apart. Each read is taken 0.5 ns after the CLK edge that follows
* its SAE, and the next split applied then.
let calibration = 180e-9
let searches = 9
let span = 16e-3
stop when time = $&calibration
let k = 1
while k < searches
  let tstop = calibration + k * 5e-9 + 0.5e-9
  stop when time = $&tstop
  let k = k + 1
end
let tend = calibration + searches * 5e-9 + 0.5e-9
* The step is held to 14.25 ps, which kept the searched trips within one search step of a
* 4.75 ps run at every corner, where 19 ps did not. A step that divides the sources' 50 ps grid
* can add up to a stop time without landing on it exactly, and the stop is then passed.
tran 5p $&tend 0 14.25p

let n = length(time) - 1
if abs(time[n] - calibration) > 1e-12
  echo "error: the run did not stop at the end of calibration"
  quit 1
end
let half = v(vdd_ao)[n] / 2
if v(cal_done)[n] < half
  echo "error: calibration did not finish"
  quit 1
end
let sign = v(ts)[n] gt half
let magnitude = (v(tm0)[n] gt half) + 2 * (v(tm1)[n] gt half) + 4 * (v(tm2)[n] gt half) + 8 * (v(tm3)[n] gt half)
let trim_code = magnitude * (1 - 2 * sign)
meas tran cal_time when v(cal_done)=$&half rise=1
let cal_done_ns = cal_time * 1e9
let level = v(vdd)[n]
alter vpre dc = $&level
resume

let lo = forced_split - span
let hi = forced_split + span
let split = forced_split
let lows = 0
let highs = 0
let k = 0
while k < searches
  let n = length(time) - 1
  if abs(time[n] - calibration - (k + 1) * 5e-9 - 0.5e-9) > 1e-12
    echo "error: the run missed a read of the search"
    quit 1
  end
  if v(dout)[n] > half
    let hi = split
    let highs = highs + 1
  else
    let lo = split
    let lows = lows + 1
  end
  let split = (lo + hi) / 2
  if k < searches - 1
    let vp = level + split / 2
    let vn = level - split / 2
    alter vbl dc = $&vp
    alter vblb dc = $&vn
    resume
  end
  let k = k + 1
end

* no figure unless the search saw both answers, which also refuses a dead latch
if lows = 0 or highs = 0
  echo "error: the residual search saw one answer only, so the trip lies outside +-16 mV of the forced split"
  quit 1
end
let trip_mv = 1000 * split
let residual_mv = 1000 * abs(split - forced_split)
print trim_code cal_done_ns trip_mv residual_mv
.endc
.end
