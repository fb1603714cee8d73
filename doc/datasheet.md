# klovis-sense datasheet

klovis-sense is a hard macro of eight sense amplifiers for the read path of an SRAM on SKY130 (sky130A, 1.8 V devices). Each column selects one of four bitline pairs through a transmission-gate mux and senses the split with a StrongARM latch, which fires on the rising edge of SAE and drives one data bit. A 5-bit signed capacitive trim on the latch's integration nodes cancels the column's offset. The always-on logic `trim_sar` finds each column's code at 25 °C by successive approximation with the bitlines shorted, keeps the 40 code bits in registers on VDD_AO and shifts them out and in through a serial port. Between bursts a PMOS header takes the supply away from each column, while the codes stay in their registers and weak keepers hold the bitlines high. The macro is built for a 50 mV split at 200 MHz, with 4 mV of residual offset after trim.

## Block diagram

One column is shown. The macro repeats it eight times and shares PD, PRE_B, SEL, SAE and the logic.

```
 VDD ──► power_gate ──VDDV──┬───────────────────────┐
 PD ───► (level shifter,    │                       │
          header, MIM)      │PDH, PDBH              │
 BL[3:0] ──► precharge_eq ◄─┘   column_mux ─SL,SLB─► sa_latch ──► DOUT (on VDD_AO, low while PD)
 BLB[3:0]   (on VDD, keepers)   (4:1 TG)             │TP  │TQ            │
                                                  trim_array ◄── TS,TM[3:0],CAL
 VDD_AO ──► trim drivers, DOUT driver, logic        (drivers on VDD_AO)  │
 TRIM_SHIFT, TRIM_DI ──► trim_sar (SAR, code registers, serial chain) ◄──┘ ──► TRIM_DO, CAL_DONE
```

| Block | Contents |
|---|---|
| power_gate | level shifter from VDD_AO into VDD, long-channel PMOS header, cap_mim_m3_1 decoupling on VDDV |
| precharge_eq | two precharge and one equalizing PMOS per pair, a local PRE_B gate held off in power-down, a weak long-channel keeper per bitline, all on ungated VDD |
| column_mux | eight transmission gates, one-hot select |
| sa_latch | SAE buffer gated by a run latch, StrongARM latch (input pair, tail, cross-coupled pairs, reset PMOS), X and Y detectors, set-reset output latch and DOUT driver on VDD_AO |
| trim_array | sign and magnitude decode with NAND drivers on VDD_AO, NMOS capacitors weighted 1, 2, 4 and 8 by gate length on each integration node, a half unit that is on during calibration |
| trim_sar | synthesisable SystemVerilog on VDD_AO: PD and reset synchronisers, eight parallel searches, 40 code registers that form the serial chain |

sa_latch and trim_array are drawn (one column's core, 4.8 µm wide, the pitch of four bitline pairs of the kit's 1.2 µm cell). The other blocks are schematics with junction areas and estimated wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | main supply, gated inside each column |
| VDD_AO | supply | 1.62 to 1.98 V | always-on supply of the trim drivers, the DOUT drivers and the logic, independent of VDD |
| VSS | supply | 0 V | ground |
| BL[31:0], BLB[31:0] | inout | VDD | four bitline pairs a column, column c on pairs 4c to 4c+3, held at VDD by the keepers in power-down |
| PD | in | VDD_AO | high powers the eight columns down, asynchronous |
| PRE_B | in | VDD | low precharges and equalizes every pair |
| SEL[3:0] | in | VDD | one-hot pair select, shared by the columns |
| SAE | in | VDD | the rising edge fires the latches |
| CLK | in | VDD_AO | logic clock, 200 MHz, rising at the start of each read cycle |
| RST_N | in | VDD_AO | asynchronous reset of the logic, active low |
| CAL_START | in | VDD_AO | calibration request, synchronous to CLK, taken on its rising edge |
| TRIM_SHIFT, TRIM_DI | in | VDD_AO | serial access to the codes, synchronous to CLK |
| DOUT[7:0] | out | VDD_AO | data, held until the next SAE, low while PD is high |
| CAL_DONE | out | VDD_AO | high once a calibration has been written or a whole set of codes has been shifted in |
| TRIM_DO | out | VDD_AO | serial output of the code chain |

Benches drive every input through 1 kΩ with 50 ps edges and load each DOUT with 10 fF.

## Operating conditions

| Condition | Range |
|---|---|
| VDD, VDD_AO | 1.62 to 1.98 V each, independently, with PD high while VDD_AO comes up |
| Temperature | −40 to 105 °C |
| Bitline load | 60 fF of cell junctions and wire per bitline, NMOS pull-down pair for the cell |
| Read rate | 200 MHz |
| Input split at SAE | 50 mV |
| Calibration | at 25 °C, bitlines shorted by the equalizers |

Sign-off runs at three corners: tt (1.80 V, 25 °C), ss (1.62 V, −40 °C, resistors and capacitors high) and ff (1.98 V, 105 °C, low), with VDD_AO equal to VDD unless a row says otherwise. Rows that hold at both temperature ends run at −40 and 105 °C at each of these process corners, and the wake row runs at ss at both ends.

## Timing

### Read cycle

| Phase | Time in the 5 ns cycle (ns) | Inputs | What happens |
|---|---|---|---|
| Precharge | 0 to 1.8 | PRE_B low, SEL moves to the new pair | every pair is precharged to VDD and equalized |
| Develop | 1.8 to 2.6 | PRE_B high, word line open | one bitline of each selected pair falls |
| Sense | 2.6 to 4.8 | SAE high at a 50 mV split | the latch fires, DOUT is valid within the resolve delay (1.2 ns at most) |
| Reset | 4.8 to 5.0 | SAE low | the latch resets, DOUT holds |

DOUT holds its value from one SAE to the next. The resolve delay grows slowly as the split falls (Resolve delay against the split, below), so a smaller split costs speed before it costs data, until it nears the residual offset.

### Calibration

The memory asserts CAL_START for at least one CLK period while PD is low. During the search it keeps PRE_B low, so the equalizers short every pair at VDDV, holds exactly one SEL line high (the benches hold SEL0), and pulses SAE once each CLK, 2.6 ns after the rising edge. With every SEL low the latch inputs float, and such a calibration was seen to fail the residual offset row (tt, in a run outside the benches). CAL_DONE rises 23 CLK cycles after the edge that registered CAL_START (115 ns at 200 MHz with the default of one counted fire per decision). A request made while PD is high, or within WAKE_CYCLES (8) edges of PD falling, waits for the wake count and is then served. The memory must not read while CAL_DONE is low. The codes survive power-down and are lost only with VDD_AO or RST_N. A calibration is meant to run at 25 °C, and the codes then hold the residual offset within 7 mV over temperature.

### Power-down and wake

PD high turns off each column's header, holds the precharge off, forces every DOUT low and clears the output and run latches. PD must be high while VDD_AO comes up, so that these latches start cleared. After PD falls, each column's latch stays off until it has seen SAE low once, so a read whose SAE is already high when PD falls is skipped and leaves DOUT low.

The wake time runs from PD falling to the time when DOUT of the first correct read is valid, for the worst release phase within the cycle. It is 7.31 ns at ss, 1.62 V, −40 °C and 7.79 ns at 105 °C (8 ns at most), so a memory that ignores DOUT for 8 ns after the release sees only correct reads. Reads that fire before that carry no data. At the latest release phase at which read 1 still comes out right, the column can fire late in read 1, and its DOUT then changes up to 0.5 ns after SAE falls (DOUT6 in the plot below).

![Wake](wake_waveform.png)

### Serial chain

The 40 code registers form one shift register. TRIM_SHIFT and TRIM_DI are registered at every rising CLK edge. For a shift of n bits the controller holds TRIM_SHIFT high for the n edges f to f + n − 1, with bit k of its stream on TRIM_DI at edge f + k. The codes move at the edges f + 1 to f + n, and the controller takes bit k of the chain from TRIM_DO at edge f + k + 1.

| Bit k | Register |
|---|---|
| 5c | TS[c], sign of column c |
| 5c + 1 to 5c + 4 | TM[4c + 3] down to TM[4c], magnitude from the MSB |

Column 0 leaves first, and bits enter in the same order, so a stream read out can be shifted back in as it is. TRIM_DO fed straight back to TRIM_DI does not keep the codes (the first bit would enter twice), so a read that must keep them sends the stream back in as a load. CAL_DONE falls at edge f, one edge before the first code moves, so a read that registers CAL_DONE high never fires on a moving code. It rises at the edge after the last shift once the shifts since the last write or reset add up to whole sets of 40. The memory must not read while CAL_DONE is low. A shift takes priority over a calibration and abandons it. The chain shifts whatever the state of PD, so codes can be loaded at boot before the columns are powered. After RST_N rises between edges r and r + 1, the first edge that can register TRIM_SHIFT is r + 3 (r + 4 when RST_N rises close to edge r + 1), so a controller holds TRIM_SHIFT low for three edges.

| Input at the CLK pin (routed trim_sar, 5 % derate) | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
|---|---|---|---|---|
| TRIM_SHIFT | 0.297 ns | 0.626 ns | 0.173 ns | 0.261 ns |
| TRIM_DI | −0.011 ns | 0.693 ns | 0.068 ns | 0.280 ns |

| Output after the CLK edge at the pin | Slow | Fast |
|---|---|---|
| TRIM_DO first change / settled | 2.219 / 2.479 ns | 0.723 / 0.806 ns |
| CAL_DONE first change / settled | 2.132 / 2.382 ns | 0.692 / 0.778 ns |

### Always-on inputs

RST_N, CLK, CAL_START, PD, TRIM_SHIFT and TRIM_DI are VDD_AO-level inputs. While VDD is off (PD high) the integrator must hold RST_N high, TRIM_SHIFT and CAL_START low and CLK quiet, or the codes can be lost: a falling RST_N clears them, a registered TRIM_SHIFT shifts them, and a CAL_START is held and served after the wake with a search that writes over them. The macro has no isolation cells on these inputs.

## Results

Every figure below is from the CI run of 2026-12-26 on a clean clone (`.ci/run`, ending in `signoff run` of `signoff/core.toml` and `signoff/klovis_sense.toml`), unless a row names another run. "Extracted" means that sa_latch and trim_array are simulated from the drawn core's extracted netlist and the other three blocks from their schematics, which is how every transistor bench of the macro runs. "Model" figures come from the model's equations with parameters from its own block runs of that netlist.

| Row | Limit | Condition | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|---|
| Function: power-up, calibration, 64 reads at 50 mV, 200 MHz | ≥ 64 correct | corner | 64 | 64 | 64 | extracted, logic in d_cosim | met |
| Resolve delay, SAE to DOUT at trip ± 50 mV, worst of codes −15, 0, +15 and both data | ≤ 1.2 ns | corner | 0.749 ns | 1.091 ns | 0.601 ns | extracted | met |
| Resolve delay, hot (own row) | ≤ 1.2 ns | 105 °C | | 1.137 ns | | extracted | met |
| Untrimmed offset, sigma of 30 samples | ≤ 15 mV | corner | 9.10 mV | | | extracted, schematic mismatch | met |
| Residual offset after trim, worst of 30 samples | ≤ 4 mV | 25 °C, on the pair selected during calibration | 1.53 mV | 1.47 mV | 1.91 mV | extracted, logic in d_cosim | met |
| Residual offset with the 25 °C code, worst of 30 samples | ≤ 7 mV | −40 °C, on the pair selected during calibration | 1.72 mV | 1.59 mV | 2.28 mV | extracted | met |
| | | 105 °C, same pair | 1.84 mV | 1.72 mV | 2.28 mV | extracted | met |
| The same, split forced near code ±15 (own row) | ≤ 7 mV | −40 °C | 2.78 mV | 2.47 mV | 3.41 mV | extracted | met |
| | | 105 °C | 1.97 mV | 1.91 mV | 2.53 mV | extracted | met |
| Wake, PD release to the first correct read | ≤ 8 ns | ss, 1.62 V, −40 / 105 °C | | 7.31 / 7.79 ns | | extracted | met |
| Power-down leakage, eight gated columns | ≤ 500 nA | ff, 1.98 V, 105 °C, VDD_AO 1.62 / 1.98 V | | | 7.24 / 7.24 nA | extracted | met |
| Always-on current in power-down | reported | same | | | 180.6 / 275.3 nA | extracted and standard-cell SPICE | printed |
| Always-on current, awake and idle (own row) | ≤ 3200 nA | ff, VDD 1.62 V, VDD_AO 1.98 V | | | 50.8 nA | extracted | met |
| Read energy of one column, worst of codes −15, 0, +15 | ≤ 400 fJ | tt | 451.3 fJ | | | extracted | not met |
| Model against transistors on resolve delay, worst of six reads | ≤ 15 % | corner | 11.1 % | 11.6 % | 10.9 % | model against extracted | met |
| Model's largest trim step over its mean step (own row) | ≤ 1.5 steps | corner | 1.15 | 1.14 | 1.15 | model | met |
| Untrimmed offset sigma, stretch | ≤ 8 mV | corner | 9.10 mV | | | extracted, schematic mismatch | not met, stretch |
| Resolve delay, stretch | ≤ 0.6 ns | corner | 0.749 ns | 1.091 ns | 0.601 ns | extracted | not met, stretch |
| Carry step of the drawn core alone (code 7 to 8 over the mean step) | 0.5 to 1.5 steps | corner | 1.10 | 1.16 | 1.08 | drawn core, `signoff/core.toml` | met |
| Logic testbench failures, unknown outputs after reset | 0 | RTL and gate netlist | 0, 0 | | | Icarus | met |
| trim_sar through the OpenROAD flow: route violations, worst slack with 5 % derate | 0, ≥ 0 | the flow's own corners | 0 | +0.108 ns | +0.071 ns | routed | met |

The read energy is the one row not met. The same circuit on the schematic reads about 380 fJ, so the drawn core's wiring adds about 70 fJ, and eleven attempts to bring it under 400 fJ are recorded under `doc/failures/`. The extracted core also has a systematic offset of about +4.6 mV (the mean of the 30 samples is +5.2 mV), which the trim removes with the rest. The other three pairs add the mismatch of their own precharge, equalizer and mux devices, which the code found on the calibrated pair does not remove, and they are not in the residual figures (we have not measured them).

### Model beside the transistors

| Figure | Source | tt | ss | ff |
|---|---|---|---|---|
| resolve delay, worst of six reads | model | 0.817 ns | 1.187 ns | 0.657 ns |
| resolve delay, worst of six reads | extracted | 0.749 ns | 1.091 ns | 0.601 ns |
| regeneration time constant | model, from a block run | 74.6 ps | 80.0 ps | 63.4 ps |
| mean trim step, codes −15 to +15 | model | 2.31 mV | 1.69 mV | 2.95 mV |
| trip at code +15 less code 0 | model | 34.7 mV | 25.4 mV | 44.3 mV |
| trip at code +15 less code 0 | extracted (`make trim-transfer`) | 38.3 mV | 26.4 mV | 49.2 mV |
| input-referred noise at the balance point | model, an estimate from `.noise` | 387 µV rms | 303 µV rms | 498 µV rms |
| log10 of the error rate of a read at 50 mV less the worst residual | model, an estimate | −3444 | −5707 | −2049 |

The noise figures are estimates: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked latch comes from `.noise` at its balance point, weighted by the integration window, and leaves out the regeneration, the mux and the bitlines. On any of these estimates the error rate at a 50 mV split is far below anything that a memory could observe.

## Curves

### Trim transfer

The trip point of a nominal column against its trim code at the three sign-off corners, transistors (dots) and the model (lines), both on the extracted core. The drawn core has a systematic offset of +4.1 to +4.6 mV at code 0, which the trim takes out with the rest. Near code 0 the step is 1.7 to 1.8 mV a code at ss, 2.7 to 2.8 mV at tt and 3.5 to 3.7 mV at ff, and codes ±15 reach 26 to 27 mV either side of code 0 at ss and 49 to 50 mV at ff. From `make trim-transfer`, table in "Trim transfer at the sign-off corners" under `doc/`.

![Trim transfer](trim_transfer_corners.png)

### Resolve delay against the split

SAE to DOUT by the resolve bench's own method (worst of codes −15, 0, +15 and both data), with the split applied about the trip point, on the extracted core. From `make resolve-curve`, table in "Resolve delay against the input split" under `doc/`.

![Resolve delay](resolve_curve.png)

| Split | 2 mV | 5 mV | 10 mV | 20 mV | 50 mV | 100 mV |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 °C (ns) | 0.916 | 0.859 | 0.819 | 0.784 | 0.749 | 0.738 |
| ss, 1.62 V, −40 °C (ns) | 1.333 | 1.226 | 1.167 | 1.123 | 1.091 | 1.085 |
| ss, 1.62 V, 105 °C (ns) | 1.417 | 1.322 | 1.255 | 1.195 | 1.137 | 1.118 |
| ff, 1.98 V, 105 °C (ns) | 0.732 | 0.693 | 0.663 | 0.635 | 0.601 | 0.586 |

### Untrimmed offset

The 30 mismatch samples of the offset bench at tt (schematic mismatch on the drawn core's extracted netlist). The spread is 9.10 mV (one sigma about the mean) and the mean is +5.2 mV, most of it the drawn core's systematic offset. From `make offset-histogram`.

![Untrimmed offset](offset_histogram.png)

### Drawn core

sa_latch (left, 4.8 × 34.8 µm) and trim_array. The input pair is in common centroid with dummies, the cross-coupled pairs are interdigitated, and the trim weights are mirrored about the column's axis. Both cells pass DRC and LVS, and their extracted netlists (capacitance only) stand in every bench that holds them. From `make layout-png`.

![Drawn core](core_layout.png)

## Power

The figures are from the CI run of 2026-12-26 (leakage, awake and energy benches).

| Current | Condition | Figure | Source |
|---|---|---|---|
| power-down leakage of the eight gated columns | ff, 1.98 V, 105 °C, VDD_AO 1.62 or 1.98 V | 7.24 nA | extracted core, other blocks schematic |
| always-on current in power-down: keepers | same | 0.59 nA | schematic |
| DOUT drivers, output and run latches | same, VDD_AO 1.62 / 1.98 V | 41.3 / 62.5 nA | extracted core |
| trim drivers | same | 2.72 / 3.02 nA | extracted core |
| power gates' PD inverters | same | 0.04 / 0.05 nA | schematic |
| trim_sar, codes 0 | same | 136.0 / 209.2 nA | the kit's standard-cell SPICE, Yosys netlist |
| always-on total | same | 180.6 / 275.3 nA | sum |
| always-on current, powered up and idle | ff, 105 °C, VDD 1.62 V, VDD_AO 1.98 V | 50.8 nA | extracted core |
| read energy of one column | tt, worst of codes −15, 0, +15 | 451.3 fJ (limit 400) | extracted core |

The logic's figure comes from the kit's standard-cell SPICE, whose cells give no junction areas (so their drains do not leak in the simulation), on the synthesised netlist before placement. The kit's ff Liberty at 100 °C and 1.95 V gives 13 to 24 times more leakage per cell, about 3.3 µA for this netlist, and we have not settled which is right. A calibration that leaves codes ±15 gave 125.4 / 185.4 nA for the logic before the serial chain's input registers were added (`make leakage-coded`, not rerun since).

## Model

`model/` (see Model beside the transistors, above) predicts the column from block simulations of the extracted core that it runs itself at each corner: the node capacitances and the trim weights by AC, the pair's Id/gm and the tail current from an operating point, the SAE buffer and output chain from a read, the regeneration time constant from a read at 1 mV, and the input-referred noise from `.noise` at the balance point. Its equations are those of the sizing flow ("Model of the column" under `doc/`).
