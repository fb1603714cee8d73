# Trim logic

`trim_sar` finds the trim code of each of the eight columns at 25 °C and holds it while the columns are powered down. It runs eight successive-approximation searches in parallel with the bitlines shorted and writes the codes only when the whole search was taken with the columns powered. Each decision holds its trial code for VOTES + 2 CLK periods, so that the trim arrays have a whole period to decode a new code before the fire that is counted. The logic sits on the always-on supply (VDD_AO) and is synthesisable SystemVerilog (`rtl/trim_sar.sv`).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | 200 MHz clock, rising at the start of each read cycle |
| RST_N | in | 1 | asynchronous reset, active low, released through a synchroniser |
| CAL_START | in | 1 | calibration request, synchronous to CLK, taken on its rising edge |
| PD | in | 1 | power-down of the columns (high is off), asynchronous to CLK |
| DOUT[7:0] | in | 8 | column outputs, held low by each column's DOUT driver while PD is high |
| CAL | out | 1 | high during a search, adds the half unit in each trim array |
| CAL_DONE | out | 1 | high once a search has been written to the code registers |
| TS[7:0] | out | 8 | sign of each column's code |
| TM[31:0] | out | 32 | magnitude of each column's code, column c on TM[4c+3:4c] |

The code of column c is v = (−1)^TS[c] · TM[4c+3:4c], from −15 to +15. During a search TS and TM show the trial code, otherwise the stored code. After reset every output is 0.

| Parameter | Default | Meaning |
|---|---|---|
| VOTES | 1 | counted fires per decision (odd), decided by majority |
| WAKE_CYCLES | 8 | CLK edges that the synchronised PD must be low before a search may start |

## Registers

| Register | Bits | Reset | Contents |
|---|---|---|---|
| code | 8 × 5 | 0 | stored sign and magnitude, shown on TS and TM outside a search |
| trial | 8 × 5 | 0 | search register, u = v + 16 |
| probe | 5 | 0 | one-hot bit under test |
| slot | clog2(VOTES + 2) | 0 | edges since the trial code was applied |
| ones | 8 × clog2(VOTES + 1) | 0 | count of DOUT = 1 per column within a decision |
| dout_sample | 8 | 0 | DOUT, registered at every edge |
| reset_meta_n, reset_n | 2 | 0 | reset synchroniser, cleared by RST_N alone |
| pd_meta, pd_sync | 2 | 1 | PD synchroniser |
| wake_count | 4 | 0 | edges with the synchronised PD low, saturating at WAKE_CYCLES |
| cal_start_sample, cal_start_last | 2 | 0 | CAL_START register and edge detector |
| request | 1 | 0 | pending request |
| settling, settle_count | 2 | 0 | wait between the last decision and the write |

DOUT and CAL_START go straight into their registers with no logic in front, so the short input windows of the read cycle hold only an input buffer and a flip-flop setup.

## Search

The column reads DOUT = 1 when V(INP) > V(INN) + trip(v), and trip(v) rises by about one step (3 mV) per code. With the bitlines shorted and CAL high, DOUT = 1 means that trip(v) plus half a step is still below zero, so the code is too low. We want the smallest code that reads 0, which is the code nearest to −trip(0)/step.

The search runs over u = v + 16. It starts at u = 16 (v = 0) and tests the five bits from the top. A bit stays set when the majority of its VOTES counted fires reads 1 and is cleared otherwise, and the next lower bit is set for the next trial. After five decisions the trial register holds the highest code that read 1, or u = 0 if none did. The stored code is one above it, clipped at u = 31 (v = +15), so a column that reads 0 on every trial ends at u = 1 (v = −15). Because CAL shifts the threshold by half a step during the search, the first code that reads 0 is the nearest code, and the residual trip is at most half a step, except at the rails.

As an example, take a column with trip(0) = −21.7 mV and a 3 mV step.

| Decision | Trial u | Trial v | trip(v) + step/2 (mV) | DOUT | Bit |
|---|---|---|---|---|---|
| 1 | 16 | 0 | −20.2 | 1 | kept |
| 2 | 24 | +8 | +3.8 | 0 | cleared |
| 3 | 20 | +4 | −8.2 | 1 | kept |
| 4 | 22 | +6 | −2.2 | 1 | kept |
| 5 | 23 | +7 | +0.8 | 0 | cleared |

The last trial that read 1 is u = 22, so the stored code is u = 23, v = +7, and the residual trip is −0.7 mV.

## Timing of a calibration

The columns fire on SAE 2.6 ns after every rising CLK edge, and DOUT is valid 1.2 ns after SAE. At the slow corner a new code does not reach the trim array and get decoded between a clock edge and the SAE of the same period (see Port constraints in Trim logic through the OpenROAD flow). Each trial therefore takes D = VOTES + 2 CLK periods:

1. The trial code and CAL change at a rising edge. The fire of that period sees a code that may still be decoding, and its sample is ignored.
2. The next VOTES fires see the settled code, 7.6 ns or more after it changed. Each is registered into dout_sample at the edge after it.
3. One edge after the last of them is registered, the decision is taken from the registers and the next trial is applied.

Edge S is the first edge with CAL high and R = S − 1 the edge that registered the rising CAL_START.

| Edge | Event |
|---|---|
| R | CAL_START registered high |
| S | CAL rises and TS/TM show v = 0 |
| S + D·i + 1 | sample of the settling fire of trial i, ignored |
| S + D·i + 2 to S + D·i + VOTES + 1 | samples of the counted fires of trial i |
| S + D·(i + 1) | decision i taken, trial i + 1 applied |
| S + 5·D | last decision, CAL falls and TS/TM return to the stored codes |
| S + 5·D + 2 | codes written, CAL_DONE rises |

Trials are numbered i = 0 to 4. With PD low long enough, CAL_DONE rises 5·D + 2 edges after S and 5·D + 3 edges after R.

| VOTES | D | CAL high (cycles) | CAL_DONE after S | CAL_DONE after R | at 200 MHz after R |
|---|---|---|---|---|---|
| 1 | 3 | 15 | 17 | 18 | 90 ns |
| 3 | 5 | 25 | 27 | 28 | 140 ns |

As an example at VOTES = 1, take a request registered at the edge at 100 ns. CAL rises with v = 0 at 105 ns. The fire at 107.6 ns is ignored, the one at 112.6 ns is registered at 115 ns and judged at 120 ns, where the second trial is applied. The fifth decision is taken at 180 ns and the codes are written at 190 ns.

The written codes reach the trim arrays at the edge where CAL_DONE rises. The memory must not read the columns before it has registered CAL_DONE, which leaves the stored codes the same two periods as a trial before their first read. CAL_DONE falls when the next search starts and stays high through power-down.

## Requests and reset

CAL_START is synchronous to CLK and is registered before use, so a request registered at edge R can start a search at R + 1. A rising CAL_START that comes too early is deferred, not ignored. A request made while PD is high, or during the wake count, is held and served at the first edge where the wake count is complete. A request registered during a search or its write wait is ignored, and a level held high gives one search.

RST_N clears every register at once, through the asynchronous clear of the reset synchroniser, and is released to them by that synchroniser at the second rising edge after RST_N rises. The PD synchroniser resets high, so after reset we wait out the wake count as after a power-down. If RST_N rises between edges r and r + 1 with PD already low, the earliest start is edge r + 5 + WAKE_CYCLES (r + 13 with the default).

## Power-down rules

PD is asynchronous, so it passes through two flops that reset high. A search may start only when the synchronised PD has been low for WAKE_CYCLES edges. If PD falls between edges k and k + 1, the earliest start is edge k + 3 + WAKE_CYCLES (edge k + 11, 50 to 55 ns later, with the default), which leaves the columns' supply far longer than it needs to settle.

A PD seen high during a search or during its write wait abandons it. CAL falls within three edges of PD rising, the code registers keep their previous values and CAL_DONE stays low. A new request is needed after the next wake.

The last sample is registered at edge L = S + 5·D − 1, one edge before the last decision, and the write comes at L + 3 so that a DOUT forced to 0 by the columns' isolated drivers can never be stored. The synchroniser shows PD at edge n to the logic at edge n + 2, and a PD that rises right at L may be caught only at the next edge. Any PD that rises before edge L + 1 therefore abandons the search. A PD that rises later than that lets the write happen, because every sample was taken with the columns powered. PD must stay high for more than one CLK period to be seen.

## Use in ngspice

`make logic` compiles the logic into an Icarus image (`build/logic/trim_sar_cosim.vvp`, not committed) with `rtl/trim_sar_cosim.sv` as its top. `rtl/trim_sar_cosim.spice` wraps it in the subcircuit `trim_sar_cosim`, which runs the image through the XSPICE `d_cosim` model. A deck run by `signoff sim` instantiates it as follows.

```
.include $ROOT/rtl/trim_sar_cosim.spice
xlogic clk rst_n cal_start pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ cal cal_done ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15
+ tm16 tm17 tm18 tm19 tm20 tm21 tm22 tm23 tm24 tm25 tm26 tm27 tm28 tm29 tm30 tm31
+ vdd_ao vss trim_sar_cosim
```

| Bridge | Setting |
|---|---|
| inputs (`adc_bridge`, against VSS) | one threshold at vdd_ao/2, 10 ps rise and fall delay |
| logic (`d_cosim`) | 300 ps from a CLK edge to the outputs |
| outputs (`dac_bridge`, against VSS) | 0 and vdd_ao, vdd_ao/2 while unknown, 50 ps edges |

The input threshold has no unknown band because Icarus would take 0 to X and X to 1 as two rising edges. The output high level is the corner parameter `vdd_ao`, so a bench must hold the VDD_AO node at that value. The subcircuit draws no current from VDD_AO, and the isolation of DOUT belongs to each column's DOUT driver, not to this subcircuit.

The following rules were found by running the glue with behavioural columns.

- One ngspice session runs the image once. A second `tran`, or `reset` followed by `tran`, leaves every logic output at 0 with no ngspice error (Icarus prints "This VVP simulation has already run and can not be reused"). A search after calibration must therefore use `stop when time=...`, `alter` and `resume` within one transient, which works.
- RST_N must be low at a CLK edge or fall after time 0. A deck that holds RST_N high from time 0 never resets the logic.
- `d_cosim` reports only changes, so every output reads 0 until the logic first drives it, and a logic that never runs looks like one holding code 0. A bench that uses the logic should print a figure that depends on CAL_DONE.
- ngspice lowers the case of the path in `sim_args`, and Icarus then finds no file and the logic stays silent. `signoff sim` links the image into its run folder under a lower-case name, so `$ROOT` may hold capitals. A deck run by hand needs a lower-case path.

## Verification

`make logic-test` reads the RTL with Yosys (`read_slang`) and runs three Icarus testbenches. The main testbench (`tests/logic/trim_sar_tb.sv`) puts a behavioural model of eight columns around the logic. Each column has its own trip(0) and step in mV and reads DOUT = (0 > trip(0) + v·step + CAL·step/2), sampled 2.6 ns after each CLK edge and valid 1.2 ns later. A fire less than 5 ns after CAL, TS or TM last changed reads at random, as a trim array that is still decoding would, so a search that counted the settling fire would fail. DOUT is forced to 0 while PD is high. The testbench runs at VOTES = 1 and VOTES = 3 and covers the following cases.

- every k from 0 to 15 at k + 0.1 and k + 0.9 steps, both signs, for steps from 2.25 to 3.89 mV, with the code checked against the nearest code and the residual against half a step
- offsets of ±15.4, ±15.6, ±20 and ±40 steps, which must clip to ±15
- at VOTES = 3, one wrong fire among the three counted fires of every decision
- the exact edges of CAL and CAL_DONE for every search
- requests made in power-down, too soon after PD falls, and during a search
- PD rising during a search, and at 0.25 ns steps from two cycles before to two cycles after the last sampling edge, plus 1 ps either side of that edge and of the next one, with no write and the old codes kept up to the edge after the last sample
- reset in the middle of a search

The reset testbench (`tests/logic/trim_sar_reset_tb.sv`) holds every input at X during reset and counts output bits that are X or Z, before the first clock edge, through a whole calibration and through a reset in the middle of a search.

| Run | Figure |
|---|---|
| `make logic-test`, VOTES = 1, RTL around the column model | failures = 0 |
| `make logic-test`, VOTES = 3, RTL around the column model | failures = 0 |
| `make logic-test`, reset testbench, 132 samples | unknown_outputs = 0 |
| `signoff sim signoff/klovis_sense.toml logic` | logic_bench and logic_reset met |
| `tests/logic/trim_sar_cosim.sp` through `signoff sim` at tt, ss and ff, from a configuration that holds this deck and the three corners alone, image in ngspice with behavioural columns | eight codes right in both calibrations, CAL rising at 110.36 ns and high 15 cycles, CAL_DONE 17 cycles after CAL, output high 1.80, 1.62 and 1.98 V |

`tests/logic/truncating_search.patch` is a deliberate fault that stores the last low trial instead of the code above it. Applied with `patch -p1` to a copy of the project, it makes the main testbench report 2034 failures at VOTES = 1. Three other changes to the RTL, each tried in a copy, were caught by the same testbench: counting the settling fire with one edge less per decision (2769 failures at VOTES = 1), writing the codes one edge earlier (301) and taking the CAL_START edge before its register (413).
