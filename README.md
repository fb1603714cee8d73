# klovis-sense

klovis-sense is a hard macro of eight trimmed StrongARM sense amplifiers for the SRAM read path of
an inference accelerator, designed at transistor level on SKY130 (sky130A). Each column selects one
of four bitline pairs, senses the split and drives one data bit. A 5-bit signed capacitive trim on
the latch's integration nodes cancels the column's offset. Always-on logic (`trim_sar`) finds each
column's code by successive approximation at 25 C with the bitlines shorted, holds it while a
PMOS header takes the supply away from the columns between bursts, and shifts the 40 code bits out
and in through a serial port. A Python model predicts the column from block simulations of the
drawn core.

The datasheet, `doc/datasheet.md`, gives the pins and their timing, the operating conditions, every
row at every corner and the main curves.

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

One column is shown; the macro repeats it eight times and shares PD, PRE_B, SEL, SAE and the logic.

## Results

The figures below are from the CI run of 2026-12-26 on a clean clone (`.ci/run`, which ends in
`signoff run` of both configurations in `signoff/`). sa_latch and trim_array are the drawn core,
extracted with its wiring capacitance; power_gate, precharge_eq and column_mux are on the schematic
with junction areas and estimated wire loads. signoff's table calls these runs "on the schematic"
because three of the five blocks are not drawn. The corners are tt (1.80 V, 25 C), ss (1.62 V,
-40 C, resistors and capacitors high) and ff (1.98 V, 105 C, low), with VDD_AO equal to VDD unless
a condition says otherwise.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Function: power-up, calibration of eight columns by trim_sar, 64 reads at 50 mV and 200 MHz | 64 correct | 64 | 64 | 64 | met |
| Resolve delay, SAE to DOUT at trip +-50 mV, codes -15, 0, +15 | 1.2 ns | 0.749 ns | 1.091 ns | 0.601 ns | met |
| Resolve delay at ss, 105 C (own row) | 1.2 ns | | 1.137 ns | | met |
| Untrimmed offset sigma, 30 mismatch samples | 15 mV | 9.10 mV | | | met |
| Residual offset after trim at 25 C on the pair selected during calibration, worst of 30 samples | 4 mV | 1.53 mV | 1.47 mV | 1.91 mV | met |
| Residual offset at -40 / 105 C with the 25 C code, same pair, worst of 30 samples | 7 mV | 1.72 / 1.84 mV | 1.59 / 1.72 mV | 2.28 / 2.28 mV | met |
| The same with the split forced near the ends of the trim range (own row) | 7 mV | 2.78 / 1.97 mV | 2.47 / 1.91 mV | 3.41 / 2.53 mV | met |
| Wake-up, PD release to the first correct read, ss at 1.62 V, -40 / 105 C | 8 ns | | 7.31 / 7.79 ns | | met |
| Power-down leakage of the eight gated columns, ff at 1.98 V, 105 C, VDD_AO 1.62 / 1.98 V | 500 nA | | | 7.24 / 7.24 nA | met |
| Always-on current in power-down, same conditions: keepers, DOUT and trim drivers, trim_sar (standard-cell SPICE) | reported | | | 180.6 / 275.3 nA | printed (stretch row, no bound) |
| Always-on current while awake and idle, VDD 1.62 V, VDD_AO 1.98 V (own row) | 3200 nA | | | 50.8 nA | met |
| Read energy of one column, precharge of four pairs included, worst of codes -15, 0, +15 | 400 fJ | 451.3 fJ | | | not met (pending) |
| Model against transistors on resolve delay, worst of six reads (model of the extracted core) | 15 % | 11.1 % | 11.6 % | 10.9 % | met |
| Model's largest trim step over its mean step (own row) | 1.5 steps | 1.15 | 1.14 | 1.15 | met |
| Untrimmed offset sigma, stretch | 8 mV | 9.10 mV | | | not met (stretch, gates nothing) |
| Resolve delay, stretch | 0.6 ns | 0.749 ns | 1.091 ns | 0.601 ns | not met (stretch, gates nothing) |
| Logic testbench failures (VOTES 1 and 3) and unknown outputs after reset | 0 | 0 and 0 | | | met |
| trim_sar with its serial chain through the OpenROAD flow: route violations, slack at slow and fast | 0, >= 0 | 0 | +0.108 ns | +0.071 ns | met |

The always-on current in power-down splits into 0.59 nA of keepers (schematic), 41.3 / 62.5 nA of
DOUT drivers and output and run latches, 2.7 / 3.0 nA of trim drivers (both extracted core) and
136.0 / 209.2 nA of trim_sar on the kit's standard-cell SPICE, whose models have no junction
leakage (see "Power-down current" under `doc/`).

The drawn core's own configuration (`signoff/core.toml`) passes DRC and LVS on both cells and
gives a carry step (the trip step from code 7 to 8 over the mean step of codes 0 to 15) of 1.08
to 1.16 steps at tt, ss and ff, within 0.5 to 1.5. Six planted faults are caught: a crossed input
pair and a missing SAE strap in the circuits, bit 1 of the trim typed a unit short (caught by the
model's trim step row, 2.33 to 2.39 steps), a trim weight drawn one copy short in the layout, and a
truncating search and an unreset request in the logic. The missing SAE strap cannot be judged
against the read energy row while that row is missed.

The read energy is 451.3 fJ on the extracted core; the same circuit on the schematic reads about
380 fJ, so the core's wiring adds about 70 fJ. The attempts to bring it under 400 fJ are recorded in
"Read energy over the specification's 400 fJ" under `doc/failures/`. The block files carry hand
sizes, not those of the sizing flow, because `make size CORNER=ss` stops on budgets of the plan
that cannot be met together ("The sizing flow stops on conflicting budgets", same folder).

### Release

`signoff run --release` gives SIGNOFF PASS on `signoff/core.toml` and SIGNOFF FAIL on
`signoff/klovis_sense.toml`, where only the read energy row (451.3 fJ) and the planted fault aimed
at it fail. Both runs are of 2026-12-26, on the sources of the CI run above. The sizing flow's sizes
stay on the pending list too, although no check of signoff covers them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | main supply, gated inside each column by its header; 1.62 to 1.98 V |
| VDD_AO | supply | always-on supply of the trim drivers, the DOUT drivers and the logic; 1.62 to 1.98 V, independent of VDD |
| VSS | supply | ground |
| BL[31:0], BLB[31:0] | inout | four bitline pairs a column, column c on pairs 4c to 4c+3; held at VDD by weak keepers in power-down |
| PD | in | VDD_AO level, high powers the eight columns down |
| PRE_B | in | low precharges and equalizes every pair |
| SEL[3:0] | in | one-hot pair select, shared by all columns |
| SAE | in | rising edge fires the latches |
| CLK, RST_N, CAL_START | in | logic clock (200 MHz), asynchronous reset, calibration request |
| DOUT[7:0] | out | data on VDD_AO, held until the next SAE; low while PD is high, so a read is lost when PD rises |
| CAL_DONE | out | high once a calibration has written the codes or a whole set of codes has been shifted in |
| TRIM_SHIFT, TRIM_DI | in | serial access to the codes, registered at each CLK edge; the codes move one edge after TRIM_SHIFT is registered high |
| TRIM_DO | out | serial output, column 0 first, each code as its sign and then its magnitude from the MSB |

A calibration is requested with CAL_START while PD is low. The logic serves it only once PD has
been seen low for WAKE_CYCLES CLK cycles (8 by default), so VDDV is up, and a request that comes
earlier waits. During the search the integrator keeps PRE_B low, so the equalizers short every pair,
holds exactly one SEL line high (the benches hold SEL0) and pulses SAE once each CLK, 2.6 ns after
the rising edge, until CAL_DONE rises (23 cycles after the registered request at VOTES = 1). With
every SEL low the latch inputs float, and such a calibration was seen to fail the residual offset
row (tt, in a run outside the benches). The codes survive power-down and are lost only with VDD_AO
or RST_N.
Production can read the codes through the serial chain and load them at boot, before the columns
are powered. CAL_DONE falls one edge before a shift moves the codes and rises after whole sets of
40 bits, and the memory must not read while it is low. After RST_N rises, a controller holds
TRIM_SHIFT low for three edges. While VDD is off, RST_N must stay high and TRIM_SHIFT and CAL_START
low, or the codes can be lost. The logic's timing and rules are in "Trim logic", under `doc/`.

PD must be high while VDD_AO comes up, so that the output latches and the run latches start
cleared. After PD falls, each column's latch stays off until it has seen SAE low once, so a read
whose SAE is already high when PD falls is skipped and leaves DOUT low. Reads that fire before the
wake time carry no data, and at the worst release phase the DOUT of such a read can change up to
0.5 ns after its SAE falls (datasheet, Power-down and wake).

## Running it

The project needs `signoff`, the sign-off tool of this machine, besides ngspice 45, Icarus Verilog,
Yosys and the kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. What is not met yet is listed in `signoff/pending`, so a run with open items ends in
`SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make macro` | The main job: installs the Python packages, builds the logic image and runs the macro, eight columns and the trim logic, through power-up, calibration and 64 reads at tt |
| `make check` | The tests: installs, builds, runs the unit and logic tests, then `signoff run` whole on `signoff/core.toml` (the drawn core) and `signoff/klovis_sense.toml` (the macro), and prints the pending list |

`.ci/run` calls `make check`.

### Benches and their run time

Each bench is a plain ngspice deck in `benches/`, or a script there that runs such decks. The times
are from the CI run above on eight cores, one ngspice thread a run, summed over the bench's runs
from the time stamps in its run folders.

| Bench | What it runs | Runs | CPU (min) | Longest run (min) |
|---|---|---|---|---|
| macro | eight columns and trim_sar (d_cosim): power-up, calibration, 64 reads | 3 | 16.7 | 5.9 |
| resolve | one column; trip split found by bisection at codes -15, 0, +15, then trip +-50 mV, both data | 4 | 2.9 | 0.8 |
| offset | one column, untrimmed trip found by successive approximation, one mismatch sample a run | 30 | 3.0 | 0.1 |
| trimmed | one column calibrated by trim_sar at VOTES = 1, then the residual trip | 90 | 23.6 | 0.3 |
| drift | calibration at 25 C, then the held code at the row's temperature, same sample | 180 | 71.9 | 0.5 |
| drift_forced | as drift on a nominal column, split forced near both ends of the trim range | 6 | 7.1 | 1.3 |
| wake | eight columns, release time found by bisection, VDDV from 0 V | 2 | 2.6 | 1.4 |
| leakage | eight columns in power-down from 0 V, then trim_sar on the kit's standard cells (`benches/leakage.py`, two decks) | 2 | 2.2 | 1.2 |
| awake | eight columns powered up and idle after two reads | 1 | 0.2 | 0.2 |
| energy | one column, four reads cycling SEL, three codes | 1 | 0.1 | 0.1 |
| model | four block runs of the latch and trim array, the model, then the resolve bench's reads (`benches/column_model.py`) | 3 | 2.3 | 0.8 |
| logic | trim_sar testbenches and reset test in Icarus | 1 | 0.1 | 0.1 |
| flow | trim_sar through the OpenROAD flow, route check and slack at slow and fast | 1 | 3.0 | 3.0 |
| core | the drawn core alone, trip at codes 0 to 15 (signoff/core.toml) | 3 | 0.4 | 0.1 |

The whole of `.ci/run` took 23 min wall and 147 CPU-min (`/usr/bin/time`), of which the
sign-off's spec checks took 18 min and its planted faults 3.3 min.

Outside CI, these targets write the results kept in `doc/`:

| Target | What it does |
|---|---|
| `make size CORNER=ss` | the sizing flow; it stops on budgets that cannot be met together, in about 4 min |
| `make layout`, `make layout-png` | the drawn core into `build/layout/`, and its picture in `doc/` |
| `make trim-steps` | trim step at codes 0, +-1, +-8, +-15 at each corner |
| `make pair-mismatch` | 30 samples of one input pair |
| `make power-blocks` | block benches of power_gate, precharge_eq and column_mux |
| `make small-input` | resolve delay at 0.1 mV from the trip |
| `make kickback` | precharge energy with the latch firing and with SAE held low |
| `make transfer-tables` | the model bench at tt, ss and ff; writes the logic testbench's trim transfer tables in `tests/cases/logic/` |
| `make trim-transfer` | trip at seven codes at the three corners on the extracted core, against the model's tables |
| `make resolve-curve` | resolve delay against the input split at four conditions on the extracted core |
| `make offset-histogram` | the offset bench's 30 samples at tt and their histogram |
| `make wake-waveform` | the wake bench at ss, -40 C, and the waveform of its worst release |
| `make leakage-coded` | trim_sar's leakage after a calibration to codes -15 and +15, about 4 min a supply |

## Layout of the tree

| Folder | Contents |
|---|---|
| `design/` | the five leaf blocks, one hand-written SPICE subcircuit each, and the column; `trim_array.spice`, `sense_array.spice` and `klovis_sense.spice` are written by the scripts beside them |
| `rtl/` | `trim_sar.sv` and its d_cosim wrapper for ngspice |
| `model/` | the column's model, run by the `model` bench |
| `benches/` | one ngspice deck per row of the specification, block benches in `benches/blocks/`, and the scripts of the command benches |
| `sizing/` | the sizing flow, `make size CORNER=ss` |
| `layout/` | the drawn core's script (KLayout) and the picture's |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, characterisation results, and one note per design failure in `doc/failures/` |
| `tests/` | unit tests, the logic benches, planted faults, and their inputs in `tests/cases/` |
