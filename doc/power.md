# Power gate, precharge and column mux

Each column has its own power gate, one precharge block for its four bitline pairs, and a 4:1 column mux. The power gate takes the column's gated supply VDDV from VDD through a PMOS header and makes the two power-down controls PDH and PDBH from the always-on PD. The precharge block restores and equalizes the bitlines between reads and, while the column is powered down, holds them at VDD with weak keepers. The mux passes the selected pair onto the latch inputs SL and SLB.

Only the latch, its SAE buffer and the mux select inverters run from VDDV. Everything that touches a bitline runs from ungated VDD or has its n-well there. In power-down the keepers hold the bitlines at VDD while VDDV is empty, so a bitline pfet with its well on VDDV would be forward-biased from the bitline and slowly charge VDDV.

| Devices | Source supply | n-well |
|---|---|---|
| level shifter input inverter | VDD_AO | VDD_AO |
| shifter, PDH and PDBH drivers, header | VDD | VDD |
| precharge buffer, precharge and equalizer pfets, keepers | VDD | VDD |
| mux select inverters | VDDV | VDD |
| mux transmission gates | bitlines | VDD |

## Leakage and channel length

The pfet_01v8 model at l = 0.15 µm leaks far more than any longer bin. With gate and source at VDD and the drain at ground, a 1 µm wide pfet draws 116 nA at ff, 1.98 V, 105 °C, against 3.6 nA at l = 0.18 µm and 5.7 pA at l = 0.3 µm, most of the last being drain junction (`benches/blocks/pfet_leakage.sp`, schematic, `make power-blocks`). So every pfet that sits off in power-down with the full supply across it is drawn at l = 0.3 µm: the header, the shifter's cross-coupled pair, the driver pfets whose inputs are high in power-down, and the NOR pfet gated by PDH. Nfets at l = 0.15 µm leak about 0.1 nA/µm at that corner and stay at minimum length.

## Power gate

`design/power_gate.spice`, `.subckt power_gate VDD VDD_AO VDDV VSS PD PDH PDBH`.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | ungated supply, source and well of the header |
| VDD_AO | supply | always-on supply of the input inverter |
| VDDV | out | gated column supply |
| VSS | supply | ground |
| PD | in | power-down request at VDD_AO level, high powers the column down |
| PDH | out | PD at VDD level, drives the header gate and the precharge buffer |
| PDBH | out | complement of PDH, drives the keeper gates |

PD first goes through an inverter on VDD_AO, so that the shifter sees both polarities at VDD_AO level. The shifter is a cross-coupled pair on VDD with weak pfets (0.42/0.3 µm) and nfets of 1 and 1.5 µm, which win at any combination of VDD and VDD_AO in 1.62 to 1.98 V. No inverter on VDD is ever driven from a VDD_AO-level signal, so a low VDD_AO cannot leave a VDD pfet half on.

The wake edge runs shift → `pdh_b` → PDH. The second inverter has a 6 µm nfet and opens the 80 µm header in about 0.1 ns. PDBH is made from PDH by a third inverter, so the keeper gates (eight of 0.42/1 µm) are not on the timed edge and the keepers turn off after the header has opened. In power-down PDH sits at VDD and the header has zero gate drive.

The header is one pfet of 80/0.3 µm. Its width is set by the wake: VDDV from 0 V to within 2 % of VDD in 1.13 ns after PD falls at ss, 1.62 V, −40 °C, with 250 fF of column load and the decap. Droop is not the limit: the average read current of 45 µA drops under 5 mV across it. The decoupling is a 4.4 × 55 µm MIM capacitor (0.5 pF) that fits the column pitch. It serves the latch's reset burst, which in the full column dips VDDV by 17 to 22 mV at ss (wake bench below).

| Device | W/L (µm) | Reason |
|---|---|---|
| xain, xaip | 0.42/0.15, 1/0.3 | input inverter on VDD_AO, pfet is the wake edge |
| xsn1, xsn2 | 1/0.15, 1.5/0.15 | overpower the shifter pfets at VDD 1.98 V, VDD_AO 1.62 V |
| xsp1, xsp2 | 0.42/0.3 | weak, off in power-down with the full supply across one of them |
| xbn1, xbp1 | 0.42/0.15, 2/0.3 | first header driver, pfet is the wake edge |
| xbn2, xbp2 | 6/0.15, 1.5/0.3 | header gate driver, about 0.2 pF of gate |
| xbn3, xbp3 | 1/0.15, 1/0.3 | PDBH driver, keeper gates |
| xhdr | 80/0.3 | wake in 1.13 ns at ss, −40 °C |
| xdecap | 4.4 × 55 | 0.5 pF MIM in the column pitch |

## Precharge and equalizer

`design/precharge_eq.spice`, `.subckt precharge_eq VDD VSS PRE_B PDH PDBH BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3`.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | ungated supply and ground |
| PRE_B | in | low precharges and equalizes every pair |
| PDH | in | high holds the precharge off in power-down |
| PDBH | in | low turns the keepers on in power-down |
| BL0..3, BLB0..3 | inout | the column's four bitline pairs |

The twelve bitline pfets share one gate, `pre_gate` = PRE_B OR PDH, made by a NOR and an inverter on VDD. While the column is awake PDH is low, and `pre_gate` follows PRE_B with about 0.15 ns of delay at ss, −40 °C. In power-down PDH is high and the precharge stays off whatever PRE_B does. The NOR's PDH pfet (3/0.3 µm) never switches during reads and is wide so that the PRE_B pfet sets the edge. PRE_B itself sees 1.6 fF.

Each pair has two 1/0.15 µm precharge pfets and one minimum equalizer. The precharge pfets set the width: they must bring the low bitline of a 200 mV split back to within 2 mV of VDD in 1.5 ns at ss, −40 °C, and the result is 1.51 mV. The equalizer only has to close the last differential, which it does to 0.10 mV.

Each bitline has a 0.42/1 µm keeper from VDD, gated by PDBH. Against 100 nA of array leakage a bitline stays within 3 to 6 mV of VDD at every corner, and in normal reads the keepers are off.

## Column mux

`design/column_mux.spice`, `.subckt column_mux VDD VDDV VSS SEL0 SEL1 SEL2 SEL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL SLB`.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | n-well of every pfet |
| VDDV | supply | gated supply of the select inverters |
| VSS | supply | ground |
| SEL0..3 | in | one-hot pair select at VDD level |
| BL0..3, BLB0..3 | inout | bitline pairs |
| SL, SLB | out | latch inputs |

Each bitline reaches SL or SLB through a transmission gate. The nfet half (minimum) is gated by SELk directly and the pfet half (2.5/0.15 µm) by a minimum inverter on VDDV. With the bitlines near VDD the nfet carries almost nothing, so the pfet sets the lag: during develop SL and SLB trail the bitline split by 40 ps at ss, −40 °C, with the latch input pair and 2 fF of wire on each. A select change costs 29 fJ a read at tt, from the SEL driver and VDDV.

SEL may move at any time in the precharge phase. A change early in precharge connects SL and SLB, which still carry the last read's split, to the new pair, and the precharge removes it. A change 0.5 ns before the end of precharge leaves the pair and SL/SLB equal within 0.1 mV.

In power-down the select inverters lose their supply and the pfets of all four gates turn on. This ties SL and SLB to the bitlines, which sit at VDD, and costs nothing because only gates hang on SL and SLB.

## Block results

`make power-blocks` runs the block benches in `benches/blocks/` at the corners below and holds them to their targets. The figures are schematic figures from that run. A row name gives the process corner and temperature, and any supply other than the corner's own.

| Corner | Process | VDD (V) | VDD_AO (V) | Temperature (°C) |
|---|---|---|---|---|
| tt | tt | 1.80 | 1.80 | 25 |
| ss_cold | ss | 1.62 | 1.62 | −40 |
| ss_hot | ss | 1.62 | 1.62 | 105 |
| ff_hot | ff | 1.98 | 1.98 | 105 |
| ff_hot_ao162 | ff | 1.98 | 1.62 | 105 |
| ff_hot_vdd162_ao198 | ff | 1.62 | 1.98 | 105 |
| ss_cold_ao198 | ss | 1.62 | 1.98 | −40 |
| ss_cold_vdd198_ao162 | ss | 1.98 | 1.62 | −40 |

Power gate (`benches/blocks/power_gate.sp`). The leakage is that of one power gate, VDDV starting from 0 V. The shifter level error is the worst distance of PDH and PDBH from their rails, awake and powered down. The burst dip comes from a deliberately harsh load, the whole 225 fC of a read drawn in 150 ps.

| Corner | Leakage from VDD (nA) | Level error (mV) | Wake (ns) | Droop (mV) | Burst dip (mV) |
|---|---|---|---|---|---|
| target | ≤ 50 | ≤ 10 | ≤ 1.5 | ≤ 40 | |
| tt | 0.016 | < 0.01 | 0.72 | 3.7 | 126 |
| ss_cold | 0.011 | < 0.01 | 1.13 | 4.8 | 138 |
| ss_hot | 0.25 | < 0.01 | 0.98 | 4.7 | 136 |
| ff_hot | 0.62 | < 0.01 | 0.55 | 3.2 | 122 |
| ff_hot_ao162 | 0.62 | < 0.01 | 0.59 | 3.2 | 122 |
| ff_hot_vdd162_ao198 | 0.50 | < 0.01 | 0.73 | 4.2 | 141 |
| ss_cold_ao198 | 0.011 | < 0.01 | 1.06 | 4.8 | 138 |
| ss_cold_vdd198_ao162 | 0.026 | < 0.01 | 0.72 | 3.1 | 111 |

Precharge (`benches/blocks/precharge_eq.sp`). Restore and equalization are read 1.5 ns after PRE_B falls on a 200 mV split. The develop split is what the bench's cell makes on 60 fF in 0.8 ns and shows that the precharge lets go in time. The keeper drop is read against 100 nA a bitline, and "forced off" is how far `pre_gate` sits below VDD in power-down with PRE_B low.

| Corner | Restore (mV) | Equalize (mV) | Develop split (mV) | Keeper drop (mV) | Forced off (mV) | PRE_B path (fJ) |
|---|---|---|---|---|---|---|
| target | ≤ 2 | ≤ 1 | | ≤ 50 | ≤ 5 | ≤ 45 at tt |
| tt | 0.28 | 0.005 | 121 | 3.7 | < 0.01 | 70.8, missed |
| ss_cold | 1.51 | 0.10 | 97 | 4.7 | < 0.01 | 53.6 |
| ss_hot | 1.23 | 0.07 | 50 | 5.6 | < 0.01 | 58.1 |
| ff_hot | 0.06 | < 0.01 | 138 | 3.1 | < 0.01 | 92.4 |
| ff_hot_vdd162_ao198 | 0.25 | < 0.01 | 79 | 4.2 | < 0.01 | 60.3 |
| ss_cold_vdd198_ao162 | 0.30 | < 0.01 | 183 | 3.0 | < 0.01 | 83.1 |

The precharge and mux benches do not use VDD_AO, so ff_hot_ao162 and ss_cold_ao198 repeat ff_hot and ss_cold there and are left out.

Column mux (`benches/blocks/column_mux.sp`, driven by the precharge block and the bench's cells). The split loss is how much smaller the SL split is than the bitline split when develop ends, which is the lag times the develop slope.

| Corner | Lag (ps) | Split loss (mV) | Select disturbance (mV) | Select energy (fJ) |
|---|---|---|---|---|
| target | ≤ 50 | | ≤ 1 | ≤ 40 at tt |
| tt | 30 | 4.5 | 0.009 | 29.2 |
| ss_cold | 40 | 4.9 | 0.10 | 21.8 |
| ss_hot | 39 | 2.7 | 0.04 | 23.8 |
| ff_hot | 26 | 4.2 | 0.006 | 38.0 |
| ff_hot_vdd162_ao198 | 31 | 3.1 | 0.005 | 24.9 |
| ss_cold_vdd198_ao162 | 30 | 6.4 | 0.016 | 34.2 |

The PRE_B path is the one miss, and `make power-blocks` exits non-zero because of it. It is explained in the failure note on the precharge energy, and the other failure notes give the history of the wake, restore and lag sizes.

## Macro benches

### Power-down current

The leakage bench (`benches/leakage.py`, a command bench in signoff) runs two decks one after the other at each condition and prints every figure of both.

`benches/leakage.sp` powers down the eight columns with every bitline at 60 fF and a cell pull-down pair. VDDV of each column starts at 0 V by `.ic`, and the operating point puts every other gated node at its level for an empty VDDV while the keepers set the bitlines. The run lasts 300 ns. It fails if VDDV or a mux select node did not start below 50 mV, if VDDV has risen above 0.1 V by the end, or if DOUT rises above 0.1 V. The columns are instances of `column_split`, a copy of `design/column.spice` in the deck whose three VDD_AO loads have ports of their own, and the eight columns share one 0 V source for each load. A unit test holds the copy and its wiring to `design/column.spice` and `design/sense_array.spice`.

`benches/leakage_logic.sp` holds trim_sar on the kit's standard cells, in the state described below. The logic has 602 cells and 6,254 transistors at present, and in the columns' deck at its 0.5 ns step it would cost 75 to 145 s of one core more (measured on the logic alone with KLU and with ngspice's default solver), while its own deck can take 5 ns steps once CLK has stopped. The logic deck uses Gear integration, because trapezoidal integration rings on a supply current that is stepped that coarsely.

Each current is the mean over the last 100 ns window by the trapezoid rule, and the run fails if it differs from the window before by more than 5 % or is not positive. The windows are 100 to 300 ns for the columns and 400 to 600 ns for the logic. The script also fails if the three VDD_AO sources carry less or more than the whole VDD_AO current (1 % tolerance), which would mean a load on no source.

| Figure | Group | Measured as |
|---|---|---|
| gated_na | the eight gated columns | current from VDD − current into the bitline cells |
| keepers_na | keepers | current into the bitline cells, which the keepers supply from VDD |
| pd_inverters_na | power_gate's PD input inverter | VDD_AO source of the power gates |
| dout_drivers_na | sa_latch's VDD_AO devices: output latch, DOUT driver and run latch | VDD_AO source of the latches |
| trim_drivers_na | trim_array's decode and drivers | VDD_AO source of the trim arrays |
| logic_na | trim_sar, registers and gates | VDD_AO source of the logic deck |
| always_on_na | all of the above but the gated columns | sum |

#### trim_sar on standard cells

`make registers` (part of `make all`) builds the logic's SPICE netlist from the RTL of the checkout, so it is never committed. Yosys's gate netlist of the reset test (`build/logic/trim_sar_gates.v`, hd cells) is read with the hd Liberty as black boxes and written as JSON. `benches/gates_to_spice.py` then writes `build/power/trim_sar_held.spice`. It maps every pin by name from the kit's `.subckt` lines (`sky130_fd_sc_hd.spice`), because Yosys's pin order is not the SPICE order, and puts VPWR and VPB on VDD_AO and VGND and VNB on VSS. A cell that the kit's SPICE lacks, a pin that it cannot map (KAPWR, for example) or a net that nothing drives stops the build. The kit's cell definitions that the netlist uses are copied after it.

CLK, RST_N, PD, CAL_START and DOUT are ports of `trim_sar_held`, driven by the deck. The serial-access inputs TRIM_SHIFT and TRIM_DI, once the RTL has them, are held low inside the subcircuit by 0 V sources. Any other new input stops `make registers` with its name until `mk/registers.mk` gives it a level, so an input is never left floating.

The deck applies RST_N until 5 ns with PD high and CAL_START and DOUT low. Four CLK edges from 10 to 25 ns release the reset synchroniser, and CLK then stays low. Every other register holds its reset level: codes 0, CAL and CAL_DONE low, the PD synchroniser high and the wake count 0. Before it takes the figure the script checks that reset_n, pd_sync, CAL, CAL_DONE and all 40 code outputs sit at their rails at the end of the run.

The figure holds for that state only, because the level on every node decides which device of each cell leaks. `make leakage-coded` runs the same deck with `coded=1` at both VDD_AO ends, outside CI because it takes about 4 minutes of one core each. After the reset it runs a calibration at transistor level, with PD low, CAL_START high and DOUT low on even columns and high on odd ones, at 200 MHz. The search leaves code −15 on even columns and +15 on odd ones. At 290 ns PD rises and CAL_START and DOUT fall, and CLK stops after three more edges, so that the PD synchroniser has taken PD in as before a real power-down. The script checks CAL_DONE and the 40 code outputs before it takes `logic_coded_na`.

#### Results

The figures are from the CI run of 2026-12-26 on a clean clone (`signoff run signoff/klovis_sense.toml`, ff, VDD 1.98 V, 105 °C, VDD_AO 1.62 and 1.98 V), with the serial chain's input registers in trim_sar, and the coded state from one `make leakage-coded` run on trim_sar before those registers were added. sa_latch and trim_array are the extracted core (after `make layout`), power_gate, precharge_eq and column_mux the schematic, and trim_sar the kit's standard-cell SPICE. A leakage run takes about 55 s of one core, 11 s for the columns' deck and 44 s for the logic's, about 30 s of which ngspice spends expanding the standard cells' transistors before the run.

| Figure | From | VDD_AO 1.62 V (nA) | VDD_AO 1.98 V (nA) |
|---|---|---|---|
| gated_na | schematic and extracted core | 7.24 | 7.24 |
| keepers_na | schematic | 0.59 | 0.59 |
| pd_inverters_na | schematic | 0.042 | 0.048 |
| dout_drivers_na | extracted core | 41.3 | 62.5 |
| trim_drivers_na | extracted core | 2.72 | 3.02 |
| logic_na, codes 0 | standard-cell SPICE | 136.0 | 209.2 |
| always_on_na | | 180.6 | 275.3 |
| logic_coded_na, codes −15 and +15 | standard-cell SPICE | 125.4 | 185.4 |

The logic is most of the always-on current, and of the columns' part the latch output stages draw nearly all. The codes move the logic's current by less than 4 %.

Three limits of the logic's figure are known. The kit's standard-cell SPICE gives no junction areas, so the cells' drain junctions do not leak in the simulation, while every device of the columns has its areas. The netlist is Yosys's, not the routed one: the flow adds clock and hold buffers, tie cells and decap cells, which leak too, and may not use the isolation cells that abc picks. Finally, the kit's Liberty at ff, 100 °C, 1.95 V gives far more leakage than the kit's SPICE at the same conditions. For clkinv_1 it gives 0.36 and 8.7 nA with A low and high, against 0.028 and 0.37 nA from one ngspice operating point on the kit's SPICE, and its figures sum to 3.3 µA for this netlist. The bench's figure uses the same device models as every other bench.

### Wake

`benches/wake.sp` runs the same eight columns at 200 MHz. Reads start at 5 ns (PRE_B low 0 to 1.8 ns, word line 1.8 to 2.6 ns, SAE 2.6 to 4.8 ns into each cycle) and PD falls 0, 0.3, 1, 1.8, 2.7 or 4 ns into the first cycle, one transient per phase through `alterparam`. The stored data flips every read and even and odd columns hold opposite data, so every read has columns whose DOUT must toggle. A read counts when every DOUT ends it at the right rail. A column that already held the right level counts without a time, and the read's time is that of the last toggling DOUT to cross 90 % (or 10 %) of VDD_AO. `wake_ns` is the time from the PD edge to the first read of an unbroken run of correct reads that lasts to the end, worst over the six phases. The bench stops with an error if any VDDV is above 50 mV at release or if the last read is wrong. It also prints the VDDV dip and mean droop of column 0 over the last cycle.

These figures come from the CI run of 2026-12-25 on a clean clone (`signoff run signoff/klovis_sense.toml`, schematic). A wake run takes about 2 min of one core (one phase after another).

| Figure | Corner | Result | Limit |
|---|---|---|---|
| wake_ns | ss, 1.62 V, −40 °C | 6.63 ns | 8 ns |
| wake_ns | ss, 1.62 V, 105 °C | 6.83 ns | 8 ns |
| vddv_dip_mv, vddv_droop_mv | ss, 1.62 V, −40 °C | 17.3, 3.2 mV | |
| vddv_dip_mv, vddv_droop_mv | ss, 1.62 V, 105 °C | 22.6, 3.5 mV | |

The wake is set by the phase. The times of single phases below are from an earlier `signoff sim signoff/klovis_sense.toml wake --corner ss` run (schematic), which printed them per phase. A release at 0, 0.3 or 1 ns into a cycle leaves VDDV up before that cycle's SAE, and its own read is correct (2.8 to 3.9 ns after release). A release at 1.8 ns or later misses that SAE, and the first correct read is the next one, 6.6 to 6.9 ns after release for a release at 1.8 ns. The row is therefore set by the read cycle more than by the header, and a faster header would move it little: a release 2.7 ns into a cycle always waits for the next read.
