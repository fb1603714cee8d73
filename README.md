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
