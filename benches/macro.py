#!/usr/bin/env python3
"""Writes macro.sp: the macro with its logic, power-up, calibration and 64 reads at a 50 mV split."""

import pathlib

COLUMNS = 8
PAIRS = 4 * COLUMNS
READS = 64
PERIOD = 5  # ns
FIRST_FIRE = 62.6  # ns, one cycle before the logic can start its search
READ_CYCLE = 36  # first cycle with PRE_B toggling, once CAL has fallen; a multiple of 4 so that cycle n reads pair n mod 4
TRIALS = 3  # reads that set the word-line pulse before the counted reads
WIDTH = 0.5  # ns, word-line pulse of the first trial
SPLIT_MV = 50
SPLIT_TOLERANCE_MV = 3
MAX_STEP = "100p"

if READ_CYCLE % 4:
    raise SystemExit("READ_CYCLE must be a multiple of 4, so that cycle n reads pair n mod 4")
FIRST_READ = READ_CYCLE * PERIOD
COUNTED = (READ_CYCLE + TRIALS) * PERIOD
END = COUNTED + READS * PERIOD

HEADER = f"""* macro: power-up, calibration by the trim logic, then {READS} reads at a {SPLIT_MV} mV split, 200 MHz
.include ../design/klovis_sense.spice
.include ../design/sense_array.spice
.include ../design/column.spice
.include ../rtl/trim_sar_cosim.spice

* supplies through 1 ohm
vsup vdd_s 0 {{vdd}}
rsup vdd_s vdd 1
vsao vao_s 0 {{vdd_ao}}
rsao vao_s vdd_ao 1

* bitline cell, a long access nfet and a data nfet
.subckt bitcell bl wl data vss
xaccess bl wl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdata mid data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bitcell
vone one 0 {{vdd}}
vzero zero 0 0

* Power-up and reset come first so that the logic starts its search at the earliest edge
* (65 ns). PRE_B stays low through the search and SAE fires only from one cycle before it.
vclk clk_s 0 pulse(0 {{vdd_ao}} 0 50p 50p 2.45n {PERIOD}n)
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {{vdd_ao}} 1n {{vdd_ao}} 1.05n 0)
rpd pd_s pd 1k
vrst rst_s 0 pwl(0 0 2n 0 2.05n {{vdd_ao}})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 3n 0 3.05n {{vdd_ao}})
rstart start_s cal_start 1k
vchain chain_s 0 0
rshift chain_s trim_shift 1k
rdi chain_s trim_di 1k
vsae sae_s 0 pulse(0 {{vdd}} {FIRST_FIRE}n 50p 50p 2.15n {PERIOD}n)
rsae sae_s sae 1k
vpre pre_s 0 pulse(0 {{vdd}} {FIRST_READ + 1.8:g}n 50p 50p 2.95n {PERIOD}n)
rpre pre_s pre_b 1k

* The word-line pulse is set by the trial reads, so that the split at SAE is {SPLIT_MV} mV at
* every corner.
vwl wl_s 0 pulse(0 {{vdd}} {FIRST_READ + 1.8:g}n 50p 50p {WIDTH}n {PERIOD}n)
rwl wl_s wl 100
"""


def selects():
    lines = ["", "* one-hot select, pair 0 through calibration, then cycle n reads pair n mod 4"]
    lines.append(f"vsel0a sel0_a 0 pwl(0 {{vdd}} {FIRST_READ + PERIOD + 0.1:g}n {{vdd}} {FIRST_READ + PERIOD + 0.15:g}n 0)")
    lines.append(f"vsel0 sel0_s sel0_a pulse(0 {{vdd}} {FIRST_READ + 4 * PERIOD + 0.1:g}n 50p 50p 4.95n {4 * PERIOD}n)")
    for pair in range(1, 4):
        lines.append(f"vsel{pair} sel{pair}_s 0 pulse(0 {{vdd}} {FIRST_READ + pair * PERIOD + 0.1:g}n 50p 50p 4.95n {4 * PERIOD}n)")
    for pair in range(4):
        lines.append(f"rsel{pair} sel{pair}_s sel{pair} 1k")
    return lines


def bit(column, pair):
    """Stored bit of a pair. Neighbouring pairs and neighbouring columns hold opposite bits, so
    every column's data alternates from read to read."""
    return (pair + column) % 2


def pattern():
    lines = ["", "* each pair's bitlines, 60 fF and a cell each (a stored 1 pulls BLB down)"]
    for column in range(COLUMNS):
        for pair in range(4):
            index = 4 * column + pair
            one = bit(column, pair)
            lines.append(f"xcl{index} bl{index} wl {'zero' if one else 'one'} 0 bitcell")
            lines.append(f"xcr{index} blb{index} wl {'one' if one else 'zero'} 0 bitcell")
            lines.append(f"cbl{index} bl{index} 0 60f")
            lines.append(f"cblb{index} blb{index} 0 60f")
    return lines


def dut():
    bls = " ".join(f"bl{pair}" for pair in range(PAIRS))
    blbs = " ".join(f"blb{pair}" for pair in range(PAIRS))
    douts = " ".join(f"dout{column}" for column in range(COLUMNS))
    lines = ["", "xmacro vdd vdd_ao 0 pd pre_b sae sel0 sel1 sel2 sel3", f"+ {bls}", f"+ {blbs}",
             f"+ clk rst_n cal_start trim_shift trim_di {douts} cal_done trim_do klovis_sense"]
    lines += [f"cdout{column} dout{column} 0 10f" for column in range(COLUMNS)]
    lines.append("ctrim_do trim_do 0 5f")
    return lines


def control():
    columns = " ".join(str(column) for column in range(COLUMNS))
    saved = " ".join([f"v(dout{c})" for c in range(COLUMNS)] + [f"v(bl{p}) v(blb{p})" for p in range(PAIRS)]
                     + ["v(cal_done)", "v(xmacro.cal)", "v(vdd_ao)"])
    stops = "\n".join(f"stop when time = {(READ_CYCLE + trial) * PERIOD + 2.6:g}n" for trial in range(TRIALS))
    return f"""
.control
set num_threads=1
save {saved}
{stops}
tran 20p {END}n 0 {MAX_STEP}

* Trial reads. At each SAE we take the mean split of the eight selected pairs and set the next
* word-line pulse by the secant through the last two trials (by proportion after the first).
let pulse = @vwl[pulse]
let width = pulse[5]
let last_width = 0
let last_split = 0
let trial = 0
let bad_width = 0
while trial < {TRIALS}
  let n = length(time) - 1
  let pair = ({READ_CYCLE} + trial) % 4
  let split = 0
  foreach c {columns}
    let index = 4 * $c + pair
    let sign = 2 * ((pair + $c) % 2) - 1
    let split = split + sign * (v(bl$&index)[n] - v(blb$&index)[n]) / {COLUMNS}
  end
  let split_mv = 1000 * split
  let width_ns = 1e9 * width
  echo "trial $&trial: word line $&width_ns ns, split $&split_mv mV"
  if trial = 0
    let next = width * {SPLIT_MV}e-3 / split
  else
    let next = width + ({SPLIT_MV}e-3 - split) * (width - last_width) / (split - last_split)
  end
  if next < 0.1e-9 or next > 0.75e-9
    let bad_width = 1
    let next = width
  end
  let last_width = width
  let last_split = split
  let width = next
  let p0 = pulse[0]
  let p1 = pulse[1]
  let p2 = pulse[2]
  let p3 = pulse[3]
  let p4 = pulse[4]
  let p6 = pulse[6]
  alter @vwl[pulse] = [ $&p0 $&p1 $&p2 $&p3 $&p4 $&width $&p6 ]
  resume
  let trial = trial + 1
end

* the search must lie between the first fire and the first read with PRE_B high
let level = v(vdd_ao)[length(time) - 1]
let half = level / 2
let cal_rise = -1
let cal_fall = -1
let done_rise = -1
meas tran cal_rise when v(xmacro.cal)=$&half rise=1
meas tran cal_fall when v(xmacro.cal)=$&half fall=1
meas tran done_rise when v(cal_done)=$&half rise=1
let failures = 0
if cal_rise < {FIRST_FIRE - 2.6:g}e-9 or cal_fall < cal_rise or cal_fall > {FIRST_READ + 1.8:g}e-9
  echo "the search did not lie between {FIRST_FIRE - 2.6:g} and {FIRST_READ + 1.8:g} ns"
  let failures = failures + 1
end
if done_rise < 0 or done_rise > {COUNTED}e-9
  echo "calibration had not finished when the reads began"
  let failures = failures + 1
end
if bad_width = 1
  echo "the trial reads gave no word-line pulse between 0.1 and 0.75 ns"
  let failures = failures + 1
end

* A read is correct when every column's DOUT left the previous bit's level after SAE and holds
* its own bit at a clean level before the next cycle. Data alternates on every column, so a
* column that does not fire fails every read.
let correct = 0
let split_low = 1
let split_high = -1
let k = 0
while k < {READS}
  let start = {COUNTED}e-9 + k * {PERIOD}e-9
  let fire = start + 2.6e-9
  let settled = start + 4.7e-9
  let pair = ({READ_CYCLE + TRIALS} + k) % 4
  let good = 1
  foreach c {columns}
    let index = 4 * $c + pair
    let expected = (pair + $c) % 2
    let bl = -1
    let blb = -1
    let before = -1
    let after = -1
    meas tran bl find v(bl$&index) at=$&fire
    meas tran blb find v(blb$&index) at=$&fire
    meas tran before find v(dout$c) at=$&fire
    meas tran after find v(dout$c) at=$&settled
    if bl = -1 or blb = -1 or before = -1 or after = -1
      echo "error: read $&k measure did not run"
      let failures = failures + 1
    end
    let split = (2 * expected - 1) * (bl - blb)
    if split < split_low
      let split_low = split
    end
    if split > split_high
      let split_high = split
    end
    if expected = 1
      if before > 0.1 * level or after < 0.9 * level
        let good = 0
      end
    else
      if before < 0.9 * level or after > 0.1 * level
        let good = 0
      end
    end
  end
  let correct = correct + good
  let k = k + 1
end

let split_low_mv = 1000 * split_low
let split_high_mv = 1000 * split_high
echo "split_low_mv = $&split_low_mv"
echo "split_high_mv = $&split_high_mv"
if split_low_mv < {SPLIT_MV - SPLIT_TOLERANCE_MV} or split_high_mv > {SPLIT_MV + SPLIT_TOLERANCE_MV}
  echo "the split at SAE is not within {SPLIT_TOLERANCE_MV} mV of {SPLIT_MV} mV"
  let failures = failures + 1
end

* a read at another split, or a search outside its window, leaves no count to report
if failures = 0
  echo "correct_reads = $&correct"
end
.endc
.end
"""


def deck():
    lines = [HEADER.rstrip()] + selects() + pattern() + dut()
    return "\n".join(lines) + "\n" + control()


if __name__ == "__main__":
    first, rest = deck().split("\n", 1)
    text = first + "\n* Generated by benches/macro.py; edit the script, not this file.\n" + rest
    (pathlib.Path(__file__).parent / "macro.sp").write_text(text)
