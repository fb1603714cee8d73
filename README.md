# klovis-sense

klovis-sense is a hard macro of eight trimmed StrongARM sense amplifiers for the SRAM read path of
an inference accelerator, designed at transistor level on SKY130 (sky130A). Each column selects one
of four bitline pairs, senses the split and drives one data bit. A 5-bit signed capacitive trim on
the latch's integration nodes cancels the column's offset. Always-on logic (`trim_sar`) finds each
column's code by successive approximation at 25 C with the bitlines shorted, and holds it while a
PMOS header takes the supply away from the columns between bursts.

```
 VDD ──► power_gate ──VDDV──┬───────────────────────┐
 PD ───► (level shifter,    │                       │
          header, MIM)      │PDH, PDBH              │
 BL[3:0] ──► precharge_eq ◄─┘   column_mux ─SL,SLB─► sa_latch ──► DOUT (on VDD_AO, low while PD)
 BLB[3:0]   (on VDD, keepers)   (4:1 TG)             │TP  │TQ            │
                                                  trim_array ◄── TS,TM[3:0],CAL
 VDD_AO ──► trim drivers, DOUT driver, logic        (drivers on VDD_AO)  │
                                         trim_sar (SAR, code registers) ◄┘
```

One column is shown; the macro repeats it eight times and shares PD, PRE_B, SEL, SAE and the logic.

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
| CAL_DONE | out | high once a calibration has written the codes |
| TRIM_SHIFT, TRIM_DI, TRIM_DO | in, in, out | serial access to the 40 code bits; not built yet (see `signoff/pending`) |

A calibration is requested with CAL_START while PD is low. The logic serves it only once PD has
been seen low for WAKE_CYCLES CLK cycles (8 by default), so VDDV is up, and a request that comes
earlier waits. During the search the integrator keeps PRE_B low, so the equalizers short every pair,
and pulses SAE once each CLK, 2.6 ns after the rising edge, until CAL_DONE rises (18 cycles after
the request at VOTES = 1). The codes survive power-down and are lost only with VDD_AO or RST_N.
The logic's timing and rules are in "Trim logic", under `doc/`.

## Results

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off tool of this machine, besides ngspice 45, Icarus Verilog,
Yosys and the kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. What is not met yet is listed in `signoff/pending`, so a run with open items ends in
`SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make macro` | The main job: installs the Python packages, builds the logic image and runs the macro, eight columns and the trim logic, through power-up, calibration and 64 reads at tt |
| `make check` | The tests: installs, builds, runs the unit and logic tests, then `signoff run signoff/klovis_sense.toml` whole, and prints the pending list |

`.ci/run` calls `make check`.

BENCH_TIMES

## Layout of the tree

| Folder | Contents |
|---|---|
| `design/` | the five leaf blocks, one hand-written SPICE subcircuit each, and the column; `trim_array.spice`, `sense_array.spice` and `klovis_sense.spice` are written by the scripts beside them |
| `rtl/` | `trim_sar.sv` and its d_cosim wrapper for ngspice |
| `benches/` | one ngspice deck per row of the specification, block benches in `benches/blocks/`, and the scripts of the command benches |
| `sizing/` | the sizing flow, `make size CORNER=ss` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, characterisation results, and one note per design failure in `doc/failures/` |
| `tests/` | unit tests, the logic benches, planted faults, and their inputs in `tests/cases/` |
