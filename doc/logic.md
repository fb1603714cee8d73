# Trim logic

`trim_sar` finds the trim code of each of the eight columns at 25 °C and holds it while the columns are powered down. It runs eight successive-approximation searches in parallel with the bitlines shorted and writes the codes only when the whole search was taken with the columns powered. Each decision holds its trial code for IGNORED_FIRES + VOTES + 1 CLK periods, four by default. The first fire on a new code is ignored because the trim arrays may still be decoding it, and the second because its DOUT may come after the edge that should take it. The 40 code bits also form a shift register (TRIM_SHIFT, TRIM_DI, TRIM_DO), so production can read the codes found at 25 °C and load them at boot. The logic sits on the always-on supply (VDD_AO) and is synthesisable SystemVerilog (`rtl/trim_sar.sv`).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | 200 MHz clock, rising at the start of each read cycle |
| RST_N | in | 1 | asynchronous reset, active low, released through a synchroniser |
| CAL_START | in | 1 | calibration request, synchronous to CLK, taken on its rising edge |
| PD | in | 1 | power-down of the columns (high is off), asynchronous to CLK |
| DOUT[7:0] | in | 8 | column outputs, held low by each column's DOUT driver while PD is high |
| TRIM_SHIFT | in | 1 | registered at every rising CLK edge, and once registered high it moves the code chain by one bit at the next edge, synchronous to CLK |
| TRIM_DI | in | 1 | serial input of the chain, registered with TRIM_SHIFT and entering the chain at the next edge, synchronous to CLK |
| CAL | out | 1 | high during a search, adds the half unit in each trim array |
| CAL_DONE | out | 1 | high once a search has been written to the code registers or a whole set of codes has been shifted in, low from the edge that registers TRIM_SHIFT high |
| TS[7:0] | out | 8 | sign of each column's code |
| TM[31:0] | out | 32 | magnitude of each column's code, column c on TM[4c+3:4c] |
| TRIM_DO | out | 1 | serial output of the chain, the bit that leaves at the next move |

The code of column c is v = (−1)^TS[c] · TM[4c+3:4c], from −15 to +15. During a search TS and TM show the trial code, otherwise the stored code. After reset every output is 0.

| Parameter | Default | Meaning |
|---|---|---|
| VOTES | 1 | counted fires per decision (odd), decided by majority |
| IGNORED_FIRES | 2 | fires after each change of the trial code that are not counted |
| WAKE_CYCLES | 8 | CLK edges that the synchronised PD must be low before a search may start |

## Registers

| Register | Bits | Reset | Contents |
|---|---|---|---|
| code | 8 × 5 | 0 | stored sign and magnitude, shown on TS and TM outside a search, and the serial chain |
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
| shift_sample, shift_in | 2 | 0 | TRIM_SHIFT and TRIM_DI, registered at every edge |
| shifting | 1 | 0 | shift_sample at the last edge |
| shift_count | 6 | 0 | shifts since the last write or reset, modulo 40 |

DOUT, CAL_START, TRIM_SHIFT and TRIM_DI go straight into their registers with no logic in front, so the short input windows of the read cycle hold only an input buffer and a flip-flop setup. TRIM_SHIFT also reaches the CAL_DONE register through one gate, so that CAL_DONE falls at the edge that registers a shift (see Serial access to the codes). The code registers, the shift count and the search control see only shift_sample, so a TRIM_SHIFT that misses an edge moves the whole shift by one edge and never splits it between registers.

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

The written codes reach the trim arrays at the edge where CAL_DONE rises. The memory must not read the columns before it has registered CAL_DONE, which leaves the stored codes the same two periods as a trial before their first read. CAL_DONE falls when the next search starts or TRIM_SHIFT is registered high (Serial access to the codes), and stays high through power-down.

## Sampling DOUT

During a search every latch decides within a step of its trip, where it is slowest. The resolve delay at 0.1 mV from the trip sets how late a counted DOUT can come. `make small-input` (`benches/small_input.sp` run by `benches/small_input.py`) finds the trip of one nominal column at code 0 by bisection to a few microvolts, then applies the trip less, plus and less 0.1 mV and prints the SAE-to-DOUT delay of the rising and the falling read, and no figure unless both reads are right.

| Corner | Trip at code 0 (mV) | Rising DOUT (ns) | Falling DOUT (ns) |
|---|---|---|---|
| ss, 1.62 V, −40 °C | +0.001 | 1.429 | 1.258 |
| ss, 1.62 V, 25 °C | +0.001 | 1.505 | 1.323 |
| ss, 1.62 V, 105 °C | −0.004 | 1.531 | 1.373 |
| tt, 1.80 V, 25 °C | −0.006 | 0.978 | 0.858 |

These are schematic figures from one run of `make small-input`. Calibration runs at 25 °C, where ss gives 1.51 ns. The logic may also calibrate at another temperature, as the macro bench does at its corner's own, and the worst of the three ss conditions is 1.53 ns at 105 °C.

The registers take DOUT later than the clock edge. At the slow corner the routed flow of the logic before its serial chain gave the DOUT registers 0.915 ns of clock latency, 0.383 ns from the DOUT pin to the register's D (the flow's input buffer) and 0.349 ns of setup (DOUT[7], the worst of the eight, with the SDC's derates), so a register takes DOUT up to 0.183 ns after the CLK edge at the pin. The flow with the registered serial chain gives 0.966 ns of latency, 0.417 ns from the pin to D and 0.349 ns of setup (DOUT[5]), so 0.200 ns. Counted from SAE at the pin, the earlier figure is 2.58 ns, which covers the slowest small-input delay above with about 1 ns to spare. The flow's SDC counts DOUT from the mean clock arrival at the registers instead, as if SAE came 2.6 ns after the clock reaches them, and in that frame it signs off DOUT only to 1.33 ns after SAE (3.8 ns of input delay and 0.132 ns of slack in the present flow), less than the small-input delay at ss. We do not rely on either frame. With a second ignored fire, a DOUT that misses its edge leaves the register holding the answer of the fire before, which saw the same settled code, so the decision is still right. A counted answer may then come a whole period late, 6.33 ns after SAE in the SDC's frame, while a latch that has not decided when SAE falls, 2.2 ns after it rose, keeps its old DOUT anyway.

A DOUT that resolves after its capture edge is a case of the logic testbench (below). With IGNORED_FIRES = 1 and DOUT 2.45 ns after SAE, which is just after the edge, the testbench reports 280 failures at VOTES = 1, all in that case, and none at VOTES = 3, where the two settled fires of each decision outvote the ignored one (stand-in tables, see Verification). With the default of 2 it reports none at either.

## Serial access to the codes

The 40 code registers form one shift register, so that production can read the codes that a search found at 25 °C and load them again at boot. TRIM_SHIFT and TRIM_DI are synchronous to CLK like CAL_START, and each goes into its own register (shift_sample and shift_in) at every edge. When TRIM_SHIFT has been registered high at edge e, the chain moves by one bit at edge e + 1. The bit on TRIM_DO leaves, and the TRIM_DI registered at e enters at the other end. We call e + 1 a shift edge. TRIM_DO comes straight from the register at the output end, so it shows the bit that leaves at the next shift edge.

For a shift of n bits the controller holds TRIM_SHIFT high for the n edges f to f + n − 1, with bit k of its stream on TRIM_DI at edge f + k. The codes move at the edges f + 1 to f + n. Bit k of the chain leaves at edge f + k + 1, and the controller takes it from TRIM_DO at that edge, one edge after the edge that registered TRIM_DI bit k. A read therefore takes its last bit one edge after TRIM_SHIFT was last registered high.

| Bit k | Register |
|---|---|
| 5c | TS[c] |
| 5c + 1 | TM[4c + 3] |
| 5c + 2 | TM[4c + 2] |
| 5c + 3 | TM[4c + 1] |
| 5c + 4 | TM[4c] |

Column 0 leaves first, each code as its sign and then its magnitude from the MSB. Bits enter in the same order, so after 40 shifts the first bit put on TRIM_DI sits in TS[0]. A stream that was read out can therefore be shifted back in as it is. Note that TRIM_DO fed straight back to TRIM_DI does not recirculate the codes. TRIM_DI is registered at the edge before the one where the bit on TRIM_DO leaves, so the first bit would enter twice and the last would be lost. A read that must keep the codes sends the stream that it took back in as a load.

As an example, the co-simulation deck (Verification) calibrates to the codes 14, 2, 8, 15, −9, 5, 7 and −3, then holds TRIM_SHIFT high for the 40 edges from 540 ns to 735 ns while it loads −6, 11, −1, 0, 13, −14, 3 and −8. The codes move at the edges from 545 ns to 740 ns.

| Edge (ns) | TRIM_DI registered | Shift k | TRIM_DO taken | After the edge |
|---|---|---|---|---|
| 540 | 1 (bit 0, TS[0] of −6) | | | CAL_DONE falls, codes unchanged |
| 545 to 560 | 0, 1, 1, 0 (bits 1 to 4) | 0 to 3 | 0, 1, 1, 1 (TS[0] and TM[3:1], column 0 at +14) | |
| 565 | 0 (bit 5, TS[1] of 11) | 4 | 0 (TM[0]) | |
| ... | | | | |
| 735 | 0 (bit 39, LSB of −8) | 38 | 1 (TM[29]) | last edge with TRIM_SHIFT registered high |
| 740 | | 39 | 1 (TM[28], LSB of column 7 at −3) | TS and TM hold the loaded codes |
| 745 | | | | CAL_DONE rises |

CAL_DONE falls at the edge that registers TRIM_SHIFT high, one edge before the codes first move, and stays low while the chain shifts. It rises at the edge after the last shift edge, provided that the shifts since the last write or reset add up to whole sets of 40 bits (shift_count is 0) and TRIM_SHIFT is not registered high again at that edge. A load sent in bursts therefore gives CAL_DONE only after its last bit, and a shift of the wrong length leaves CAL_DONE low until more shifts complete it. During a shift, TS and TM show the partly shifted codes, which change at every shift edge, and the trim arrays follow them.

The memory registers CAL_DONE at the edge that starts each read and must not read the columns while it is low, as during a search. A read that registers CAL_DONE high at edge f, where TRIM_SHIFT is first registered, fires on the codes of before the shift, because they move only at f + 1. A read that starts at f + 1 or later sees CAL_DONE low. At the end, the memory registers CAL_DONE two edges after the last shift edge at the earliest, so the loaded codes stand for two periods before the first read, like the codes that a search writes.

A shift takes priority over a search, so that a search never writes over codes being loaded.

- A shift edge during a search abandons it. CAL falls at that edge, one edge after TRIM_SHIFT was registered, and TS and TM return to the code registers, which shift. A search can still start at the edge that registers TRIM_SHIFT and is then abandoned at the next one.
- A shift edge during the write wait, including the write edge itself, abandons the write. When TRIM_SHIFT is registered at the write edge, the codes are written but CAL_DONE stays low, and the first shift, one edge later, moves the codes just written.
- The first shift edge drops a request that is still pending (one made in power-down or during the wake count), and a CAL_START registered at a shift edge is ignored.
- A CAL_START registered at the edge after the last shift edge is served as usual and starts a search at the next edge. That search writes over the loaded codes, like any search.

The chain shifts whatever the state of PD, so codes can be loaded before the columns are powered up. TRIM_DI has no effect unless TRIM_SHIFT is registered high at the same edge. Reset clears the chain with the codes and both input registers, so a reset in the middle of a shift leaves every code at 0, CAL_DONE low and the shift count at 0. After reset a shift is taken only from the third edge after RST_N rises (Requests and reset).

The routed flow times TRIM_SHIFT and TRIM_DI in the frame of CAL_START and TRIM_DO in that of CAL_DONE (see Port constraints in Trim logic through the OpenROAD flow). At the CLK pin of the block, the same routed database gives the following windows. They include the SDC's clock uncertainty (0.2 ns for setup and 0.05 ns for hold) and its 5 % derates. A negative setup means that the input may still change just after the edge.

| Port | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| TRIM_SHIFT | 0.297 | 0.626 | 0.173 | 0.261 |
| TRIM_DI | −0.011 | 0.693 | 0.068 | 0.280 |
| CAL_START, for comparison | −0.021 | 0.696 | 0.066 | 0.281 |

The setup of TRIM_SHIFT is set by its gate in front of the CAL_DONE register. A controller on the same CLK must therefore hold TRIM_SHIFT and TRIM_DI from 0.30 ns before each edge at the pin until 0.70 ns after it.

| Output, after the CLK edge at the pin | Slow (ns) | Fast (ns) |
|---|---|---|
| TRIM_DO settled | 2.479 | 0.806 |
| TRIM_DO first change | 2.219 | 0.723 |
| CAL_DONE settled | 2.382 | 0.778 |
| CAL_DONE first change | 2.132 | 0.692 |

These figures come from one `bash flow/run.sh` and `flow/pin_timing.tcl` on its routed database at each corner, which sets the chain's port delays from the ideal edge at the CLK pin and reads `report_checks`.

## Requests and reset

CAL_START is synchronous to CLK and is registered before use, so a request registered at edge R can start a search at R + 1. A rising CAL_START that comes too early is deferred, not ignored. A request made while PD is high, or during the wake count, is held and served at the first edge where the wake count is complete. A request registered during a search or its write wait, or at a shift edge, is ignored, and a level held high gives one search. With the write at edge W = S + 5·D + 2, a request registered at W − 1 or earlier is ignored and the first search is written at W, and one registered at W or later starts a new search at the next edge.

RST_N clears every register at once, through the asynchronous clear of the reset synchroniser, and is released to them by that synchroniser. If RST_N rises between edges r and r + 1, reset_n rises at edge r + 2, so the other registers are still held at r + 2 and first take their inputs at edge r + 3. If RST_N rises within the recovery time of edge r + 1, everything moves one edge later. The PD synchroniser resets high, so after reset we wait out the wake count as after a power-down. With PD already low, the earliest start is edge r + 5 + WAKE_CYCLES (r + 13 with the default).

The first edge that can register TRIM_SHIFT is therefore r + 3, or r + 4 when RST_N rises close to edge r + 1. A load whose TRIM_SHIFT comes earlier loses its first bits. The other bits still land one place short of their own, TS[0] keeps the 0 of reset, and CAL_DONE stays low because the shift count never comes to 40. The controller must hold TRIM_SHIFT low for the first three CLK edges after RST_N rises and present it from the fourth edge on (r + 4).

## Power-down rules

PD is asynchronous, so it passes through two flops that reset high. A search may start only when the synchronised PD has been low for WAKE_CYCLES edges. If PD falls between edges k and k + 1, the earliest start is edge k + 3 + WAKE_CYCLES (edge k + 11, 50 to 55 ns later, with the default), which leaves the columns' supply far longer than it needs to settle.

A PD seen high during a search or during its write wait abandons it. CAL falls within three edges of PD rising, the code registers keep their previous values and CAL_DONE stays low. A new request is needed after the next wake.

The last sample is registered at edge L = S + 5·D − 1, one edge before the last decision, and the write comes at L + 3 so that a DOUT forced to 0 by the columns' isolated drivers can never be stored. The synchroniser shows PD at edge n to the logic at edge n + 2, and a PD that rises right at L may be caught only at the next edge. Any PD that rises before edge L + 1 therefore abandons the search. A PD that rises later than that lets the write happen, because every sample was taken with the columns powered. PD must stay high for more than one CLK period to be seen.

## Always-on inputs

The logic and its code registers stay powered from VDD_AO while VDD is off. RST_N, CLK, CAL_START, PD, TRIM_SHIFT and TRIM_DI are VDD_AO-level inputs, and the integrator must keep them defined while VDD is off (PD high). RST_N must be held high, TRIM_SHIFT and CAL_START low, and CLK quiet. TRIM_DI is then ignored. If this is not met, the codes can be lost.

- A RST_N that falls clears every code to 0 and CAL_DONE with it.
- A TRIM_SHIFT registered high at a CLK edge, for example from a glitch while the driving supply ramps, shifts the chain. CAL_DONE falls and stays low until whole sets of 40 bits have been shifted, but the codes have moved.
- A CAL_START that rises is held as a request and served once PD has been low for the wake count, and its search writes over the codes found at 25 °C.
- An input left floating near mid-rail draws through-current from VDD_AO.

The macro adds no isolation cells on these inputs, because the only signal that could enable a clamp is PD, and a clamp on PD would block the reset and the boot load that the design allows while the columns are powered down.

## Use in ngspice

`make logic` compiles the logic into an Icarus image (`build/logic/trim_sar_cosim.vvp`, not committed) with `rtl/trim_sar_cosim.sv` as its top. `rtl/trim_sar_cosim.spice` wraps it in the subcircuit `trim_sar_cosim`, which runs the image through the XSPICE `d_cosim` model. A deck run by `signoff sim` instantiates it as follows.

```
.include $ROOT/rtl/trim_sar_cosim.spice
xlogic clk rst_n cal_start pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ trim_shift trim_di cal cal_done ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15
+ tm16 tm17 tm18 tm19 tm20 tm21 tm22 tm23 tm24 tm25 tm26 tm27 tm28 tm29 tm30 tm31
+ trim_do vdd_ao vss trim_sar_cosim
```

| Bridge | Setting |
|---|---|
| CLK (`adc_bridge`, against VSS) | one threshold at vdd_ao/2, 915 ps rise and fall delay |
| DOUT[7:0] (`adc_bridge`) | one threshold at vdd_ao/2, 732 ps rise and fall delay |
| RST_N, CAL_START, PD, TRIM_SHIFT, TRIM_DI (`adc_bridge`) | one threshold at vdd_ao/2, 10 ps rise and fall delay |
| logic (`d_cosim`) | one input vector (CLK, RST_N, CAL_START, PD, DOUT[7:0], TRIM_SHIFT, TRIM_DI) and one output vector (CAL, CAL_DONE, TS[7:0], TM[31:0], TRIM_DO), each in the port order of `rtl/trim_sar_cosim.sv` and MSB first, 300 ps from the delayed CLK edge to the outputs, 1.27 ns after the edge at the pin |
| outputs (`dac_bridge`, against VSS) | 0 and vdd_ao, vdd_ao/2 while unknown, 50 ps edges |

The CLK delay is the slow-corner clock latency to the DOUT registers and the DOUT delay their input path and setup (Sampling DOUT), so the logic takes DOUT 0.183 ns after the CLK edge at the pin and misses a later one. These are the figures of the routed logic before its serial chain. The present routed logic takes DOUT up to 0.200 ns after the edge, so the co-simulation is 17 ps on the safe side. The same figures are used at every corner.

The benches that hold the logic keep TRIM_SHIFT and TRIM_DI low through a source and a 1 kΩ resistor, as they do the other controls, and load TRIM_DO with 5 fF.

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

`make logic-test` reads the RTL with Yosys (`read_slang`), runs the main testbench at VOTES = 1 and 3, and runs the reset testbench on the RTL and on a gate netlist. The main testbench (`tests/logic/trim_sar_tb.sv`) puts a behavioural model of eight columns around the logic. Each column has its own trip(0) and a transfer trim(v) and cal(v) in mV for every code, and reads DOUT = (0 > trip(0) + trim(v) + CAL·cal(v)), sampled 2.6 ns after each CLK edge and valid 1.2 ns later. A fire less than 5 ns after CAL, TS or TM last changed reads at random, as a trim array that is still decoding would, so a search that counted the first ignored fire would fail. DOUT is forced to 0 while PD is high. The transfer comes from three tables that the model writes, `tests/cases/logic/trim_transfer_tt.txt`, `_ss.txt` and `_ff.txt`. Each has comment lines starting with `#`, the first being `# Trim transfer of one column at <corner>, ...`, and 31 lines `code trim_mv cal_mv` for the codes −15 to 15 in order, with trim_mv = 0 at code 0. The testbench reads them with `$fopen`, `$fgets` and `$sscanf` from the plusargs `+transfer_tt=`, `+transfer_ss=` and `+transfer_ff=`, which `mk/logic.mk` sets from the make variable LOGIC_TRANSFER (default `tests/cases/logic`). A table that is missing, short, out of order, garbled or has another title line counts as a failure, and the testbench then exits non-zero even with `+report`. The timing cases keep a linear law (trim = v·step and cal = step/2), where the code and the residual are easy to see.

Every code is checked against the code that a correct search over the column's own transfer gives, a bisection over u = v + 16 clipped to ±15. Its residual r = trip(0) + trim(v) is checked against the local step as well, from −cal(v), where the code reads 0, up to trim(v) − trim(v − 1) − cal(v − 1), where the code below reads 1. The testbench covers the following cases.

- for each of the three tables, every k from 0 to 15 at k + 0.1 and k + 0.9 codes, both signs, with the untrimmed offset interpolated on the table's local step (the end step carries on beyond ±15)
- for each table, offsets of ±15.4, ±15.6, ±20 and ±40 codes, which must clip to ±15
- at VOTES = 3, one wrong fire among the three counted fires of every decision, on the linear law at 3 mV
- the exact edges of CAL and CAL_DONE for every search
- requests made in power-down, too soon after PD falls, and during a search
- PD rising during a search, and at 0.25 ns steps from two cycles before to two cycles after the last sampling edge, plus 1 ps either side of that edge and of the next one, with no write and the old codes kept up to the edge after the last sample
- CAL_START registered at every edge from D + 2 edges before the write to two edges after it, with the first search's codes checked at the write edge, and either no second search or one from the edge after the request, as Requests and reset says
- DOUT valid 2.45 ns after SAE, just after the edge that should take it, and 4.4 ns after SAE, with every k from 0 to 15 and the rails on the linear law at 3 mV
- reset in the middle of a search
- at every edge, a memory that registers CAL_DONE and reads 2.6 ns later, which outside a search must never see the codes change at its edge
- the codes of a search shifted out while set B goes in, then set C loaded and read back while the bits that leave are sent in again, in its own bit order and reversed, with CAL_DONE checked low after the edge that registers TRIM_SHIFT, TRIM_DO checked before every shift and TS and TM after it
- a walking one and a walking zero loaded at each of the 40 bits, checked against the port that the bit order names
- shifts of 17 and 23 bits, 39 and 1 bits, and 80 bits, with CAL_DONE low until the bits add up to whole codes, and TRIM_DI toggling with TRIM_SHIFT low
- a 40-bit load whose first shift edge comes at every edge from the one that registers CAL_START to two edges after the write, with CAL falling at the first shift edge, no write, the loaded codes kept and no later search, and with TRIM_SHIFT registered at the write edge the codes written, CAL_DONE kept low and the load moving them
- a request made in power-down and then dropped by a load, CAL_START registered at the last shift edge (ignored) and at the next edge (a search from the edge after)
- reset in the middle of a shift, with every output and TRIM_DO at 0, no shift while RST_N is low and a whole load needed afterwards
- codes of ±15, ±8 and others loaded, then one shift, with CAL_DONE high at the edge that registers TRIM_SHIFT and the codes still unmoved at its SAE, CAL_DONE low at the first shift edge, and 39 more bits restoring the set
- a 40-bit load whose TRIM_SHIFT is first registered at edge r + 1, r + 2, r + 3 and r + 4 after RST_N rises 1 ns after edge r, losing two and one bits with CAL_DONE low in the first two cases and loading exactly with CAL_DONE at the edge after the last shift in the other two
- TRIM_SHIFT held for 39, 40 and 41 edges and dropped 0.01, 2.5 and 4.99 ns after the last, with the codes moved by exactly that many bits and CAL_DONE high only for 40

The reset testbench (`tests/logic/trim_sar_reset_tb.sv`) holds every input at X during reset and counts output bits that are X or Z (TRIM_DO included), before the first clock edge, through a whole calibration, a 40-bit shift, a shift that cuts a search short, a reset in the middle of a search and of a shift, and a shift with TRIM_SHIFT already high when RST_N rises. On the RTL an unknown register can hide behind an if/else, which takes X as false. The gate netlist has no such branch, so the testbench also runs on `trim_sar` synthesised by Yosys onto the kit's hd cells (tt library) with the cells' functional Verilog models, where an unreset register shows up as unknown outputs.

The runs below used the committed transfer tables (`make logic-test` with its default LOGIC_TRANSFER), on the logic with registered TRIM_SHIFT and TRIM_DI.

| Run | Figure |
|---|---|
| `make logic-test`, VOTES = 1, RTL around the column model | failures = 0 |
| `make logic-test`, VOTES = 3, RTL around the column model | failures = 0 |
| `make logic-test`, reset testbench on the RTL and on the gate netlist, 569 samples each | unknown_outputs = 0 and 0 |
| `signoff sim signoff/klovis_sense.toml logic --corner tt -j 1` | failures = 0, unknown_outputs = 0, logic_bench and logic_reset met |
| the main testbench compiled against the logic before its input registers | 6783 failures at VOTES = 1, the first at the first shift of the read-out |
| `tests/logic/trim_sar_cosim.sp` through `signoff sim` at tt, ss and ff, from a configuration that holds this deck and the three corners alone, image in ngspice with behavioural columns | eight codes right in both calibrations, CAL rising at 111.27 ns and high 20 cycles, CAL_DONE 22 cycles after CAL, output high 1.80, 1.62 and 1.98 V, all 40 bits right on TRIM_DO, the eight loaded codes right, CAL_DONE low 3 ns after the edge that registers TRIM_SHIFT and during the shift, and high after it |

Earlier runs, on the logic before its input registers, pointed LOGIC_TRANSFER at stand-in tables of a linear law with a step of 3.09, 2.37 and 4.12 mV at code 0 for tt, ss and ff, falling 15 % towards the ends and 3 % larger on the positive side, and cal(v) about 0.48 of the step at code 0. The changes tried by hand below come from those runs. A table that is missing, has 18 codes, a letter in a number, a fourth field, a 32nd line, a code left out, the title of another corner or trim_mv = 0.01 at code 0 gave one failure each and exit status 1 with `+report`.

Two deliberate faults are entries of the sign-off configuration, each a patch applied with `patch -p1` to a copy of the project.

| Patch | Fault | Result on a patched copy |
|---|---|---|
| `tests/logic/truncating_search.patch` | stores the last low trial instead of the code above it | the CI run of 2026-12-26 (`signoff run`, planted faults), on the model's tables as they now stand: main testbench 2959 and 3149 failures at VOTES = 1 and 3; an earlier copy on the model's first tables gave 2953 and 3143 |
| `tests/logic/unreset_request.patch` | leaves `request` out of the reset | the CI run of 2026-12-26: unknown_outputs = 0 on the RTL and 5222 on the gate netlist |

Changes tried by hand in a copy of the logic before its input registers, with the main testbench of then and the stand-in tables:

| Change | Failures at VOTES = 1 | at VOTES = 3 | Where |
|---|---|---|---|
| the write-wait guard (`!settling`) removed from `start` | 32 | 32 | request registered 2 or 1 edges before the write, where the first search is never written |
| IGNORED_FIRES = 1 | 280 | 0 | late DOUT cases only |
| the shift no longer abandons a search | 481 | 1021 | load during a search |
| a shift keeps a pending request | 5 | 5 | request made before a load in power-down, CAL_START at the last shift edge |
| a CAL_START registered at a shift edge taken as a request | 3 | 3 | CAL_START at the last shift edge |
| CAL_DONE rising after any shift, whatever its length | 3 | 3 | shifts of 17 and 39 bits |
| magnitude leaving LSB first, in the chain view and the shift alike | 4739 | 5229 | every chain case |
| column 7 leaving first, in the chain view and the shift alike | 5762 | 6422 | every chain case |

On the present logic, TRIM_SHIFT left out of the CAL_DONE register, so that CAL_DONE falls only at the first shift edge, gave 227 failures at VOTES = 1 and at VOTES = 3 (a copy with the committed tables), every one in a chain case where a read allowed by CAL_DONE would see the codes move.

Three other changes were caught by an earlier version of the same testbench on the logic with one ignored fire, and were not tried again: counting the ignored fire with one edge less per decision (2769 failures at VOTES = 1), writing the codes one edge earlier (301) and taking the CAL_START edge before its register (413).

The co-simulation takes DOUT where the routed registers do. `tests/logic/trim_sar_cosim.sp` lets its columns see the code 1.5 ns late and answer a set time after SAE (the parameters `decode` and `resolve`), and was run by hand at tt. With an image built at IGNORED_FIRES = 1, DOUT 2.45 ns after SAE gave every code right, and 2.60 ns after SAE, past the capture time of 2.51 ns for this stand-in, gave 6 and 7 wrong codes of 8 in the two calibrations. With the default image both gave every code right.
