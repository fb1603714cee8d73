# Trim logic

`trim_sar` finds the trim code of each of the eight columns at 25 °C and holds it while the columns are powered down. It runs eight successive-approximation searches in parallel with the bitlines shorted and writes the codes only when the whole search was taken with the columns powered. Each decision holds its trial code for IGNORED_FIRES + VOTES + 1 CLK periods, four by default. The first fire on a new code is ignored because the trim arrays may still be decoding it, and the second because its DOUT may come after the edge that should take it. The logic sits on the always-on supply (VDD_AO) and is synthesisable SystemVerilog (`rtl/trim_sar.sv`).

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
| IGNORED_FIRES | 2 | fires after each change of the trial code that are not counted |
| WAKE_CYCLES | 8 | CLK edges that the synchronised PD must be low before a search may start |

## Registers

| Register | Bits | Reset | Contents |
|---|---|---|---|
| code | 8 × 5 | 0 | stored sign and magnitude, shown on TS and TM outside a search |
| trial | 8 × 5 | 0 | search register, u = v + 16 |
| probe | 5 | 0 | one-hot bit under test |
| slot | clog2(IGNORED_FIRES + VOTES + 1) | 0 | edges since the trial code was applied |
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

The columns fire on SAE 2.6 ns after every rising CLK edge. At the slow corner a new code does not reach the trim array and get decoded between a clock edge and the SAE of the same period (see Port constraints in Trim logic through the OpenROAD flow), and close to its trip a latch can take longer to resolve than the time left before the next edge (see Sampling DOUT below). Each trial therefore takes D = IGNORED_FIRES + VOTES + 1 CLK periods, D = 4 with the defaults:

1. The trial code and CAL change at a rising edge. The fire of that period sees a code that may still be decoding, and it is ignored.
2. The fire of the next period sees the settled code, but it is ignored too. Its DOUT stands in for the first counted fire if that one resolves too late for its own edge.
3. The next VOTES fires are counted. Each is registered into dout_sample at the edge after it.
4. One edge after the last of them is registered, the decision is taken from the registers and the next trial is applied.

Edge S is the first edge with CAL high and R = S − 1 the edge that registered the rising CAL_START. With the default IGNORED_FIRES = 2:

| Edge | Event |
|---|---|
| R | CAL_START registered high |
| S | CAL rises and TS/TM show v = 0 |
| S + D·i + 1, S + D·i + 2 | samples of the two ignored fires of trial i |
| S + D·i + 3 to S + D·i + VOTES + 2 | samples of the counted fires of trial i |
| S + D·(i + 1) | decision i taken, trial i + 1 applied |
| S + 5·D | last decision, CAL falls and TS/TM return to the stored codes |
| S + 5·D + 2 | codes written, CAL_DONE rises |

Trials are numbered i = 0 to 4. With PD low long enough, CAL_DONE rises 5·D + 2 edges after S and 5·D + 3 edges after R.

| VOTES | D | CAL high (cycles) | CAL_DONE after S | CAL_DONE after R | at 200 MHz after R |
|---|---|---|---|---|---|
| 1 | 4 | 20 | 22 | 23 | 115 ns |
| 3 | 6 | 30 | 32 | 33 | 165 ns |

As an example at VOTES = 1, take a request registered at the edge at 100 ns. CAL rises with v = 0 at 105 ns. The fires at 107.6 and 112.6 ns are ignored, the one at 117.6 ns is registered at 120 ns and judged at 125 ns, where the second trial is applied. The fifth decision is taken at 205 ns and the codes are written at 215 ns.

The written codes reach the trim arrays at the edge where CAL_DONE rises. The memory must not read the columns before it has registered CAL_DONE, which leaves the stored codes the same two periods as a trial before their first read. CAL_DONE falls when the next search starts and stays high through power-down.

## Sampling DOUT

During a search every latch decides within a step of its trip, where it is slowest. The resolve delay at 0.1 mV from the trip sets how late a counted DOUT can come. `make small-input` (`benches/small_input.sp` run by `benches/small_input.py`) finds the trip of one nominal column at code 0 by bisection to a few microvolts, then applies the trip less, plus and less 0.1 mV and prints the SAE-to-DOUT delay of the rising and the falling read, and no figure unless both reads are right.

| Corner | Trip at code 0 (mV) | Rising DOUT (ns) | Falling DOUT (ns) |
|---|---|---|---|
| ss, 1.62 V, −40 °C | +0.001 | 1.429 | 1.258 |
| ss, 1.62 V, 25 °C | +0.001 | 1.505 | 1.323 |
| ss, 1.62 V, 105 °C | −0.004 | 1.531 | 1.373 |
| tt, 1.80 V, 25 °C | −0.006 | 0.978 | 0.858 |

These are schematic figures from one run of `make small-input`. Calibration runs at 25 °C, where ss gives 1.51 ns. The logic may also calibrate at another temperature, as the macro bench does at its corner's own, and the worst of the three ss conditions is 1.53 ns at 105 °C.

The registers take DOUT later than the clock edge. At the slow corner the routed flow gives the DOUT registers 0.915 ns of clock latency, 0.383 ns from the DOUT pin to the register's D (the flow's input buffer) and 0.349 ns of setup (DOUT[7], the worst of the eight, with the SDC's derates), so a register takes DOUT up to 0.183 ns after the CLK edge at the pin. Counted from SAE at the pin, that is 2.58 ns, which covers the slowest small-input delay above with about 1 ns to spare. The flow's SDC counts DOUT from the mean clock arrival at the registers instead, as if SAE came 2.6 ns after the clock reaches them, and in that frame it signs off DOUT only to 1.34 ns after SAE (3.8 ns of input delay and 0.142 ns of slack), less than the small-input delay at ss. We do not rely on either frame. With a second ignored fire, a DOUT that misses its edge leaves the register holding the answer of the fire before, which saw the same settled code, so the decision is still right. A counted answer may then come a whole period late, 6.34 ns after SAE in the SDC's frame, while a latch that has not decided when SAE falls, 2.2 ns after it rose, keeps its old DOUT anyway.

A DOUT that resolves after its capture edge is a case of the logic testbench (below). With IGNORED_FIRES = 1 and DOUT 2.45 ns after SAE, which is just after the edge, the testbench reports 256 failures at VOTES = 1, all in that case, and none at VOTES = 3, where the two settled fires of each decision outvote the ignored one. With the default of 2 it reports none at either.

## Requests and reset
## Requests and reset

CAL_START is synchronous to CLK and is registered before use, so a request registered at edge R can start a search at R + 1. A rising CAL_START that comes too early is deferred, not ignored. A request made while PD is high, or during the wake count, is held and served at the first edge where the wake count is complete. A request registered during a search or its write wait is ignored, and a level held high gives one search. With the write at edge W = S + 5·D + 2, a request registered at W − 1 or earlier is ignored and the first search is written at W, and one registered at W or later starts a new search at the next edge.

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
| CLK (`adc_bridge`, against VSS) | one threshold at vdd_ao/2, 915 ps rise and fall delay |
| DOUT[7:0] (`adc_bridge`) | one threshold at vdd_ao/2, 732 ps rise and fall delay |
| RST_N, CAL_START, PD (`adc_bridge`) | one threshold at vdd_ao/2, 10 ps rise and fall delay |
| logic (`d_cosim`) | 300 ps from the delayed CLK edge to the outputs, 1.27 ns after the edge at the pin |
| outputs (`dac_bridge`, against VSS) | 0 and vdd_ao, vdd_ao/2 while unknown, 50 ps edges |

The CLK delay is the slow-corner clock latency to the DOUT registers and the DOUT delay their input path and setup (Sampling DOUT), so the logic takes DOUT 0.183 ns after the CLK edge at the pin, as the routed registers do, and misses a later one. The same figures are used at every corner.

The input threshold has no unknown band because Icarus would take 0 to X and X to 1 as two rising edges. The output high level is the corner parameter `vdd_ao`, so a bench must hold the VDD_AO node at that value. The subcircuit draws no current from VDD_AO, and the isolation of DOUT belongs to each column's DOUT driver, not to this subcircuit.

The following rules were found by running the glue with behavioural columns.

- One ngspice session runs the image once. A second `tran`, or `reset` followed by `tran`, leaves every logic output at 0 with no ngspice error (Icarus prints "This VVP simulation has already run and can not be reused"). A search after calibration must therefore use `stop when time=...`, `alter` and `resume` within one transient, which works.
- RST_N must be low at a CLK edge or fall after time 0. A deck that holds RST_N high from time 0 never resets the logic.
- `d_cosim` reports only changes, so every output reads 0 until the logic first drives it, and a logic that never runs looks like one holding code 0. A bench that uses the logic should print a figure that depends on CAL_DONE.
- ngspice lowers the case of the path in `sim_args`, and Icarus then finds no file and the logic stays silent. `signoff sim` links the image into its run folder under a lower-case name, so `$ROOT` may hold capitals. A deck run by hand needs a lower-case path.

## Calibration in the trimmed and drift benches

The trimmed bench (`benches/trim_residual.sp`) calibrates one column with the logic and then searches the residual trip with the code held, in one transient. RST_N and CAL_START rise at 2 ns, just after the first edge, so the search starts at the edge at 65 ns (r + 13 with r = 0) and CAL_DONE rises at 176.3 ns. SAE first fires in the cycle before the search, because the fires before it would only cost time. At 180 ns PRE_B rises and nine reads bisect ±16 mV about the split to 0.0625 mV, each read taken 0.5 ns after the CLK edge that follows its SAE. The deck prints no figure unless CAL_DONE rose and the search saw both answers. With `forced_split` set, PRE_B stays high through calibration and pair 0 is driven through its 2 kΩ sources at VDD ± split/2, so the logic calibrates against that split and the search is centred on it.

`signoff sim signoff/klovis_sense.toml trimmed --corner ss --samples 3` gave codes 0, −5 and −2 with residual trips of −0.22, −0.09 and +1.22 mV (schematic). The held-code deck at the neighbouring codes of the same samples shows that each is the nearest code:

| ss, 25 °C | Code | Trip at code − 1 (mV) | at the code | at code + 1 |
|---|---|---|---|---|
| sample 1 | 0 | −3.00 | −0.17 | +2.47 |
| sample 2 | −5 | −2.47 | −0.07 | +2.42 |
| sample 3 | −2 | −1.49 | +1.20 | +3.54 |

The drift bench (`benches/drift.py`) runs that deck at 25 °C whatever temperature the row's header gives, then `benches/held_code.sp` on the same mismatch sample with the code held: three reads at 25 °C, 0.25 mV below, above and below the trip that calibration found, which must give 0, 1, 0 or the run ends with an error, and then nine reads bisecting ±16 mV at the row's temperature. The `drift_forced` bench (`benches/drift.py --forced`) has no mismatch. It measures the trips at codes +15 and −15 at 25 °C with the held code, forces 0.85 of each through calibration, and reports the trip at the row's temperature less the forced split, for the worse sign.

| Corner | Forced split (mV) | Code | Residual at 25 °C (mV) | at −40 °C | at 105 °C |
|---|---|---|---|---|---|
| tt | +40.36 / −40.36 | +12 / −13 | −1.03 / −1.78 | −3.97 / +1.34 | +0.78 / −3.72 |
| ss | +29.65 / −29.65 | +12 / −13 | −0.84 / −1.22 | −4.41 / +2.59 | +1.78 / −4.03 |
| ff | +49.16 / −49.20 | +12 / −13 | −1.16 / −2.22 | −4.16 / +0.97 | +0.47 / −3.97 |

These come from `signoff sim signoff/klovis_sense.toml drift_forced` (schematic, all six runs). The worst is 4.41 mV at ss, −40 °C, on the positive side, against the row's 7 mV. The trim step grows with temperature (2.0 mV a code at −40 °C against 2.5 mV at 105 °C at ss, see Trim step), so a large code of either sign corrects too little cold and too much hot. Near code −13 the residual at 25 °C reaches 2.2 mV at ff, more than half the local step, because the half unit is half the step near code 0, where the step is larger.

The known answers of these searches are tests (`tests/test_searches.py`) on `tests/cases/comparator_column.spice`, a comparator of set trip, step and delay with the column's ports, in place of the column. They cover the nearest code for trips of both signs and at the rail, calibration on forced splits of both signs, a DOUT 2.7 ns after SAE that the logic takes an edge late, the held-code search and its same-sample check, the small-input delays, both stuck levels of DOUT, which must leave no figure, the temperatures written into every deck of the drift and forced drift benches, and the worse-sign choice with each sign the worse in turn.

The steps and the shorter schedule brought one trimmed run at tt from 43 s of CPU to 21 s and one drift run from 64 s to 30 s, with the same sample counts. On three samples at each corner the trimmed deck gave the same codes as with a 4.75 ps step and trips within one search step of it (see the failure note Split searches were off by up to 2 mV at a coarse time step). A forced drift run takes 83 s.

| Run (`/usr/bin/time`, `-j 2`) | Runs | CPU (s) | per run (s) |
|---|---|---|---|
| `signoff sim ... trimmed --corner tt`, 30 samples on eight cores, before | 30 | 1304 | 43 |
| `signoff sim ... trimmed --corner tt --samples 3` | 3 | 63 | 21 |
| `signoff sim ... trimmed --corner ss --samples 3` | 3 | 71 | 24 |
| `signoff sim ... trimmed --corner ff --samples 3` | 3 | 64 | 21 |
| `signoff sim ... drift --corner tt --samples 2 --at temp=105` | 2 | 60 | 30 |
| `signoff sim ... drift_forced` | 6 | 501 | 83 |

The drift row's earlier figure is from the CI run (klovis-sense, Benches and their run time: 190.8 CPU-min for 180 runs). At the tt rates the trimmed, drift and forced drift rows together take about 130 CPU-min instead of 254.

## Verification

`make logic-test` reads the RTL with Yosys (`read_slang`), runs the main testbench at VOTES = 1 and 3, and runs the reset testbench on the RTL and on a gate netlist. The main testbench (`tests/logic/trim_sar_tb.sv`) puts a behavioural model of eight columns around the logic. Each column has its own trip(0) and step in mV and reads DOUT = (0 > trip(0) + v·step + CAL·step/2), sampled 2.6 ns after each CLK edge and valid 1.2 ns later. A fire less than 5 ns after CAL, TS or TM last changed reads at random, as a trim array that is still decoding would, so a search that counted the first ignored fire would fail. DOUT is forced to 0 while PD is high. The testbench covers the following cases.

- every k from 0 to 15 at k + 0.1 and k + 0.9 steps, both signs, for steps from 2.25 to 3.89 mV, with the code checked against the nearest code and the residual against half a step
- offsets of ±15.4, ±15.6, ±20 and ±40 steps, which must clip to ±15
- at VOTES = 3, one wrong fire among the three counted fires of every decision
- the exact edges of CAL and CAL_DONE for every search
- requests made in power-down, too soon after PD falls, and during a search
- PD rising during a search, and at 0.25 ns steps from two cycles before to two cycles after the last sampling edge, plus 1 ps either side of that edge and of the next one, with no write and the old codes kept up to the edge after the last sample
- CAL_START registered at every edge from D + 2 edges before the write to two edges after it, with the first search's codes checked at the write edge, and either no second search or one from the edge after the request, as Requests and reset says
- DOUT valid 2.45 ns after SAE, just after the edge that should take it, and 4.4 ns after SAE, with the rounding and rail cases above
- reset in the middle of a search

The reset testbench (`tests/logic/trim_sar_reset_tb.sv`) holds every input at X during reset and counts output bits that are X or Z, before the first clock edge, through a whole calibration and through a reset in the middle of a search. On the RTL an unknown register can hide behind an if/else, which takes X as false. The gate netlist has no such branch, so the testbench also runs on `trim_sar` synthesised by Yosys onto the kit's hd cells (tt library) with the cells' functional Verilog models, where an unreset register shows up as unknown outputs.

| Run | Figure |
|---|---|
| `make logic-test`, VOTES = 1, RTL around the column model | failures = 0 |
| `make logic-test`, VOTES = 3, RTL around the column model | failures = 0 |
| `make logic-test`, reset testbench on the RTL and on the gate netlist, 132 samples each | unknown_outputs = 0 and 0 |
| `signoff sim signoff/klovis_sense.toml logic` | logic_bench and logic_reset met |
| `tests/logic/trim_sar_cosim.sp` through `signoff sim` at tt, ss and ff, from a configuration that holds this deck and the three corners alone, image in ngspice with behavioural columns | eight codes right in both calibrations, CAL rising at 111.27 ns and high 20 cycles, CAL_DONE 22 cycles after CAL, output high 1.80, 1.62 and 1.98 V |

Two deliberate faults are entries of the sign-off configuration, each a patch applied with `patch -p1` to a copy of the project.

| Patch | Fault | Result on a patched copy |
|---|---|---|
| `tests/logic/truncating_search.patch` | stores the last low trial instead of the code above it | main testbench 2558 failures at VOTES = 1 and 2739 at VOTES = 3 |
| `tests/logic/unreset_request.patch` | leaves `request` out of the reset | `signoff sim signoff/klovis_sense.toml logic`: unknown_outputs = 0 on the RTL and 2396 on the gate netlist, logic_reset missed |

Changes tried by hand in a copy, with the main testbench:

| Change | Result |
|---|---|
| the write-wait guard (`!settling`) removed from `start` | 30 failures at VOTES = 1 and 30 at VOTES = 3, all with the request registered 2 or 1 edges before the write, where the first search is never written |
| IGNORED_FIRES = 1 | 256 failures at VOTES = 1, all in the late DOUT cases, none at VOTES = 3 |

Three other changes were caught by the same testbench on the logic with one ignored fire, and were not tried again: counting the ignored fire with one edge less per decision (2769 failures at VOTES = 1), writing the codes one edge earlier (301) and taking the CAL_START edge before its register (413).

The co-simulation takes DOUT where the routed registers do. `tests/logic/trim_sar_cosim.sp` lets its columns see the code 1.5 ns late and answer a set time after SAE (the parameters `decode` and `resolve`), and was run by hand at tt. With an image built at IGNORED_FIRES = 1, DOUT 2.45 ns after SAE gave every code right, and 2.60 ns after SAE, past the capture time of 2.51 ns for this stand-in, gave 6 and 7 wrong codes of 8 in the two calibrations. With the default image both gave every code right.
