# Sizing flow

The latch core, the trim weights and the power gate of a column are sized by `make size CORNER=ss`. The flow fits the coefficients of first-order device equations to ngspice operating points, measures the column in decks built from the block files in `design/` with its own sizes put in, scales each equation by the deck's figure over the equation's, solves for the least gate area with scipy, adjusts widths in ngspice until the DC targets hold, and repeats. It follows B. Downing, "Automated Device Sizing to Optimize the Performance of CMOS Operational Amplifiers" (2005), sections "Implementation", "Appendix A – Coefficients of Equations" and "Appendix B – Adjust Widths for DC": the coefficients are taken again whenever a size or a bias changes, and the internal target of a budget is tightened when the circuit misses what the equations met.

A run that meets every budget writes `sizing/sizes.json`, and the block files then carry its sizes as literals with a reason beside each device (`tests/test_sizing_literals.py` holds them to it). A run that cannot meet them stops with a non-zero exit and a message that names the budgets in conflict, writes `build/size/CORNER/stop.json` with what it had, and changes nothing in `sizing/` or `design/`. At present it stops (see Results).

## Devices it sizes

| Block | Instances | Sizes |
|---|---|---|
| sa_latch | xtail | W, L |
| sa_latch | xinp, xinn | W, L |
| sa_latch | xcnp, xcnn | W, L |
| sa_latch | xcpp, xcpn | W, L |
| sa_latch | xrx, xry, xrp, xrq | W (L = 0.15 um) |
| trim_array | every weight and the half unit | UNIT_L, with SHORT_L refitted |
| power_gate | xhdr | W, L |
| power_gate | xdecap | L (W = 4.4 um, the column pitch) |

The weights follow the law of `design/trim_array.py`: bit k is one nfet of 0.42 um by SHORT_L + 2^k (UNIT_L - SHORT_L) on a 0.005 um grid, bit 3 is two copies of bit 2, and the half unit is xhalfp at UNIT_L + (UNIT_L - SHORT_L)/2 against xhalfq at UNIT_L. Every other device (the SAE buffer, the detectors, the output latch and driver, the trim drivers, the precharge, the mux and the level shifter) keeps the size of its block file, and its delay, energy and leakage come from the decks.

## Running it

```
make size CORNER=ss
```

`CORNER` is where the DC target (the input pair's overdrive) is held. Each budget is taken at the condition where the plan sets it. `SIZE_BUDGETS="name=value ..."` overrides a budget for experiments, and the JSON then names the exact command. The flow writes its decks and logs to `build/size/CORNER/`, runs two ngspice jobs at a time on one thread each, and keeps numpy on one thread.

| File | Contents |
|---|---|
| `kit.py` | corners and conditions, model includes, the kit's mismatch expression read from `models_fet.spice` |
| `spice.py` | batch runs and strict reading of logs and tables |
| `devices.py` | the fit decks and the coefficient fits |
| `netlist.py` | the block files with the flow's sizes put in, flattened where a deck must reach inner nodes |
| `decks.py` | the flow's decks of the column |
| `geometry.py` | the sizes, their bounds and the JSON layout |
| `equations.py` | the column's first-order equations |
| `solve.py` | the scipy problem and the drift budget |
| `flow.py` | the loop |
| `budgets.py` | the budgets and the operating assumptions |

## Budgets

| Budget | Where | Value |
|---|---|---|
| untrimmed offset sigma, kit mismatch law, 2 mV left to unsized devices | tt | 8.5 mV |
| largest trim step (code 0 to 1) | tt, ss and ff at 25 C | 5 mV |
| code 15 against the untrimmed offset | ss, 1.62 V, 25 C | 4.5 sigma |
| half the 25 C step plus 1 mV of search error, plus the change of code 15 from 25 C, plus the offset's own drift | tt, ss and ff at -40 and 105 C | 6 mV |
| SAE to DOUT at trip +-50 mV, codes 0, +15, -15, both data | ss, 1.62 V, -40 and 105 C | 0.90 ns |
| SAE to DOUT at trip +-0.1 mV, code 0 | ss, -40 C | 1.34 ns |
| column read energy, worst of codes 0, +15, -15 | tt | 360 fJ |
| code 15 below the 50 mV split of the energy reads | tt | 45 mV |
| X, Y, TP and TQ within 2 % of VDDV after SAE falls | ss at both ends, tt | 1.0 ns |
| VDDV dip while sensing and in the reset burst | ss at both ends, tt | 40 mV |
| VDDV droop at the average read current (400 fJ in 5 ns) | ss at both ends | 40 mV |
| VDDV within 2 % after PD falls, VDDV empty before | ss at both ends | 1.8 ns |
| header and level shifter in power-down | ff, 1.98 V, 105 C | 50 nA |
| input pair overdrive at the start of integration | the chosen corner | 0.15 to 0.20 V |

The step budget is held at 25 C at tt (1.80 V), ss (1.62 V) and ff (1.98 V). The largest step of any process and supply corner is at ff with 1.98 V, because both the faster process and the higher supply raise the tail's overdrive. Fast at low supply (ff, 1.62 V, 105 C) is checked once at the end of a run.

The decision budget is the time from SAE until the logic samples DOUT, 2.4 ns, less the logic's DOUT path at the slow corner: 0.41 ns through its input buffer, 0.35 ns of setup, 0.2 ns of clock uncertainty and 0.10 ns by which the capture clock arrives early (OpenSTA on the routed trim_sar of `make flow`). Without the uncertainty and the skew it would be 1.64 ns.

The drift budget adds its terms as magnitudes. The offset's own drift is taken for a sample at the end of the trim range, whose offset is made of the pair's and the cross nfets' mismatch in proportion to their variances. Each part then moves with its own input-referred weight, and the cross nfets' weight changes by about -10 and +10 % from 25 C to -40 and 105 C.

The far-code budget follows from the energy row: a code counts only when its reads at a 50 mV split are correct, and with code +15 the reads of one data see only 50 mV less code 15.

## Device coefficients

For each of ten conditions (tt, ss and ff at -40, 25 and 105 C with their own supply, and ff at 1.62 V, 105 C) two decks run.

The current deck sweeps Vgs of nfet_01v8 and pfet_01v8 at |Vds| = VDD/2, at 14 fitted lengths from 0.15 to 4 um and at 12 check lengths between them, and reads the threshold that the model reports at each point. The fit follows Downing's coefficient equation Id = K W/(L - 2 Ld) (Vgs - Vt)^2. Ld comes from the straight line of W Vov^2/Id against L at Vov = 0.2 V. One K for every length misses by up to 30 % at tt and 96 % at ff for the nfet, because the kit's models are binned in length, so K is kept for each fitted length and overdrive and interpolated in log L. The flow stops when this law is off by more than 10 % at a check length within the lengths it may choose (0.15 to 4 um for the nfet, 0.15 to 1 um for the pfet). In the run below the worst such error was 4.8 %, at 0.165 um at ff, 105 C. The deck takes the model text, the device lines and the name of the threshold parameter from a technology description, so the unit test runs the same deck and fit on a level-1 card (threshold `von`) and recovers its K within 1 %.

The capacitance deck reads ngspice's own device capacitances: `cgg` in inversion at three lengths (Cox and the edge term), `cgso` (overlap), `capbd` at three junction geometries (area, sidewall, gate edge), the body effect at Vsb = VDD/2, and an ac current through two MIM sizes. For the trim weights it reads the gate charge `qg` of a 0.42 um nfet with source and drain at 0 V (on) and at VDD_AO (off), with the gate at VDDV and at VDDV - 0.9 V, at 0.15, 0.3 and 0.5 um. The charge on less off is a straight line in L, and where it meets zero is SHORT_L: 0.037, 0.041 and 0.038 um at tt, ss and ff at 25 C in the run below, so the flow takes 0.038 um against the 0.034 um of `trim_array.py`.

The header's off-current per um with the full supply across it is fitted at ff, 1.98 V, 105 C over 13 lengths, as before, and is within 20 % of ngspice at every fitted length.

## Decks

Every deck is built from the block files with the flow's sizes put in (`netlist.py`), so the periphery is always the design's own. The benches' conventions are kept: supplies and controls through 1 ohm and 1 kohm with 50 ps edges, and the selected pair driven through 2 kohm into 60 fF bitlines.

| Deck | Circuit | Where | Gives |
|---|---|---|---|
| start | sa_latch flattened with trim_array, SAE high, X, Y, TP, TQ held at VDDV | all ten | the pair's overdrive and K, the tail's current and K, the tail's reset level |
| balance | the same, X tied to Y | ss, -40 C | gm of the cross pair at the balance point |
| trip | sa_latch flattened, trim_array and column_mux from 60 fF bitlines | nine | trip split at codes 0, +1, +15, and with 10 mV in series with the gate of xinp and of xcnp |
| reads | the column | ss at both ends, tt | SAE to DOUT at codes 0, +15, -15 and both data at trip +-50 mV, split into SAE buffer, core and output chain; reset; VDDV dip |
| small | the column | ss, -40 C | SAE to DOUT at trip +-0.1 mV, code 0 |
| energy | the column, four pairs with cells, four reads cycling SEL | tt, codes 0, +15, -15 | energy from VDD, VDD_AO and the controls, through the header, and the split at SAE |
| wake | the column, VDDV empty, PD falling | ss at both ends | PD to VDDV within 2 % |
| droop, leakage | power_gate | ss; ff, 1.98 V, 105 C | droop; current from VDD in power-down at VDD_AO 1.62 and 1.98 V |

Each trip search fires the latch from a reset at two splits around a guess and takes X - Y when the common mode of X and Y has fallen to 0.6 VDD. Near the trip that is linear in the split and has the sign of the decision, so regula falsi needs two more fires. In a scratch sweep at tt with code 15, the zero of X - Y at 0.5, 0.6 and 0.7 VDD agreed within 0.01 mV and lay between the two splits, 0.5 mV apart, where the decision flips. A bracket that does not hold the trip is walked outward twice and the run then fails. The energy deck's cells are a minimum access nfet and a data nfet whose gate level is set, and corrected from run to run, so that the selected pair splits by 50 mV at SAE (49.1 mV in the last run). A read that does not move DOUT in its own period stops the flow.

The gate-shift searches give the input-referred weights of the pair and of the cross nfets. At the hand sizes at tt the trip moves by 9.41 mV for 10 mV on the gate of xinp and by 6.56 mV for 10 mV on the gate of xcnp, so the weights are 0.94 and 0.66. With the latch's inputs driven directly, without the mux and the bitlines, the same searches give 1.000 and 0.93, so about a third of the cross nfets' weight is cancelled by the kickback that the mux passes. The weight of the cross pfets is too small to matter and is left out.

## Equations

Sizes are in um, capacitances in fF, currents in uA, so C V / I is in ns. Each figure below is scaled by its deck's figure over the equation's at the sizes where the decks ran, so the equations give the sensitivities and the decks the values.

**Currents.** The tail carries It = Kt Wt/(Lt - 2 Ld) (VDD - Vt)^2 with Kt from the start deck, and the pair integrates at Vov = sqrt(It/2 / (Kin Win/(Lin - 2 Ld))).

**Nodes.** C_X holds the drains of the cross nfet, cross pfet and reset pfet, the gates of the other side's cross pair and of the detector, and 1 fF of wire. C_TP holds the drains of the input device and reset pfet, the source of the cross nfet, every weight off and 2 fF of wire. The tail node holds the pair's Cgs and the junctions.

**Offset.** sigma = sqrt((w_in sqrt(2) sigma_Vt,in)^2 + (w_cn sqrt(2) sigma_Vt,cn)^2 + (2 mV)^2), with sigma_Vt from the kit's own mismatch expression and its geometry factors. The weights come from the trip deck. The cross nfets' weight goes as (S_in/S_in,0)^a (S_cn/S_cn,0)^b in the strengths S = W/(L - 2 Ld), with a and b taken every iteration from two more trip decks with the pair and the cross nfets 1.4 times wider (a = -0.19 to -0.05, b = +0.16 to +0.25 in the run below).

**Trim.** A code adds the weights' charge dC over 0.9 V to TP. The sides' currents split in the ratio of their capacitances, so the offset is 2 (Id/gm) dC/(2 C_TP + dC). This law is shared with the model of the column ("Model of the column", under `doc/`). The run below used an earlier one, which weighed dC against C_TP (V1 + V2)/V1, and its deck factor was 1.35 to 1.55. The flow has not been run since the change.

**Delay.** The SAE buffer is the two inverters of sa_latch with their fitted currents, the second one charging saei (tail gate, four reset gates, drains, 2 fF). The core is the integration (tail node, then TP by V1 and X with TP by V2 on half the tail current) and the regeneration (tau ln(VDDV/imbalance), while the winning side on the whole tail current takes X and TP the rest of the way to VDDV/2). These laws are shared with the model of the column. The run below used an earlier regeneration law, which took another VDDV/2 on half the tail current. The output chain is the deck's own delay from the X or Y crossing to DOUT.

**Decision.** The 0.1 mV read takes the 50 mV read's time plus tau_b ln(500), with tau_b = C_X/(gm_n + gm_p) from the balance deck. Below threshold both devices carry the balance current, which goes as the geometric mean of their strengths, and gm goes with it. The deck factor is about 0.14, because the latch passes the balance point while the tail still conducts rather than sitting there.

**Reset.** X, Y and TP are charged from 0 V through their reset pfet, saturated until |Vtp| and then as R_on C. TP drags the tail node up through the input device until the tail is a threshold below the input, so half the tail's charge counts on each TP. The tail then creeps up as the source of a follower. That creep is reported but not held to the 1.0 ns, because it is below threshold and a read fired early starts with both sides' tail 30 mV lower alike.

**Energy.** VDDV gives the latch 2 C_TP VDD + dC(code) 0.9 V + C_X (VDD + V2) + C_tail V_tail + the pair's channel charge 2 Cox W L (VDD - Vt) + 0.5 It tau + C_saei VDD, times VDD. This is scaled to the energy through the header in the deck. The rest of the column's energy (precharge, PRE_B path, VDD_AO) is the deck's, plus the contention of the losing side's set-reset nfet against the latch's pfet on VDD_AO while the cross pfet restores the losing node.

**Power gate.** Wake and droop as before from the header's saturation current and on-resistance. The reset burst's dip is its charge drawn over the reset time from the decap and the header together, Q R/T (1 - exp(-T/(R C))). The leakage is the fitted off-current of the header plus the deck's level shifter.

## The loop

Each iteration runs every deck at the present sizes (about 35 s of wall time), scales the equations to them, and compares the decks with the budgets. If nothing misses by more than 2 % and no size moved by more than 3 %, the run has converged. Otherwise the flow solves within a trust region of 1 + 0.25/(n + 1) around the present sizes, where n counts the solves so far that met every target. Where the equations find nothing that meets every target, it minimises the sum of the squared misses with every budget that the decks meet held. The new widths are then adjusted in ngspice until the pair's overdrive at the chosen corner and the droop hold (Downing, Appendix B). When three solves running find nothing feasible and the worst miss of the decks has not shrunk by 2 % over them, the flow stops. It then asks the equations, within a factor 1.5 of the present sizes and with the met budgets held, which missed budgets can be met alone and which pairs cannot be met together, and prints that. The flow also stops after 12 iterations.

## Results

`make size CORNER=ss` (this revision, plan's budgets, no overrides) stopped after 7 iterations in 5 min 28 s of wall time and 527 s of CPU time (`/usr/bin/time`), with 277 ngspice runs:

> budgets conflict: the decks still miss trim range: range_sigmas at column 3.428 against 4.5, can be met alone; delay hot: delay_ns at ss_105 0.9183 against 0.9, can be met alone; decision: small_ns at ss_m40 1.681 against 1.34, can be met alone; energy: energy_fj at tt_25 481.5 against 360, cannot be met alone (at best -26.6 %); drift at ff: drift_ff_mv at column 6.201 against 6, can be met alone. Pairs that the equations cannot meet together: trim range with decision (-12.9 %), trim range with energy (-26.6 %), trim range with drift at ff (-2.2 %), delay hot with energy (-26.6 %), decision with energy (-29.8 %), decision with drift at ff (-10.7 %), energy with drift at ff (-26.6 %).

Every other budget was held. The cause and what it would take are in `doc/failures/sizing-budget-conflict.md`.

The sizes where it stopped, and the hand sizes it started from (with the tail widened from 1 to 1.23 um by the DC step, because the hand tail gives 0.140 V of pair overdrive at ss, -40 C):

| Device | Start W/L (um) | Stop W/L (um) |
|---|---|---|
| xinp, xinn | 6/0.3 | 5.95/0.18 |
| xtail | 1.23/0.35 | 3.17/0.69 |
| xcnp, xcnn | 2/0.25 | 3.96/0.27 |
| xcpp, xcpn | 1/0.2 | 2.75/0.24 |
| xrx, xry, xrp, xrq | 0.42/0.15 | 1.58/0.15 |
| trim unit | UNIT_L 0.15 | UNIT_L 0.15 |
| xhdr | 80/0.3 | 79.5/0.3 |
| xdecap | 4.4/55 | 4.4/54.99 |

The decks at both points (schematic, the flow's decks of the block files, first and last iteration of the run above):

| Figure | Where | Start | Stop | Budget |
|---|---|---|---|---|
| untrimmed offset sigma, kit law with the decks' weights | tt | 8.05 mV | 7.55 mV | 8.5 |
| code 15 / sigma | ss, 25 C | 4.37 | 3.43 | >= 4.5 |
| step | tt / ss / ff, 25 C | 3.63 / 2.38 / 4.82 mV | 2.52 / 1.65 / 3.35 mV | 5 |
| code 15 | tt, 25 C | 48.1 mV | 34.6 mV | 45 |
| drift | tt / ss / ff | 9.50 / 8.89 / 10.44 mV | 5.25 / 5.28 / 6.20 mV | 6 |
| SAE to DOUT, 50 mV | ss -40 / 105 C | 0.769 / 0.858 ns | 0.860 / 0.918 ns | 0.90 |
| SAE to DOUT, 0.1 mV | ss, -40 C | 1.563 ns | 1.681 ns | 1.34 |
| read energy | tt | 387.5 fJ | 481.5 fJ | 360 |
| reset of X, Y, TP, TQ | ss -40 / ss 105 / tt | 1.78 / 1.69 / 1.26 ns | 0.69 / 0.85 / 0.50 ns | 1.0 |
| tail node within 2 % of its level | ss, 105 C | 1.59 ns | 1.38 ns | reported |
| VDDV dip | ss -40 / ss 105 / tt | 9.2 / 11.7 / 13.8 mV | 28.0 / 32.4 / 36.4 mV | 40 |
| wake | ss -40 / 105 C | 1.01 / 0.91 ns | 1.08 / 0.96 ns | 1.8 |
| droop | ss, -40 C | 4.8 mV | 4.8 mV | 40 |
| header and shifter leakage | ff, 1.98 V, 105 C | 0.63 nA | 0.63 nA | 50 |
| cross nfet weight | tt | 0.654 | 0.623 | |

At the stop sizes, the checks at fast and low supply (ff, 1.62 V, 105 C) gave a step of 2.30 mV, code 15 at 32.2 mV, 0.703 ns SAE to DOUT, 0.51 ns of reset and 35.9 mV of dip, and at ff, 1.98 V, 105 C 0.530 ns and 42.6 mV of dip (no budget there).

Model against decks: the equations with the deck factors of iteration 6, at the sizes of iteration 7 (a move of 25 %), against that iteration's decks:

| Figure | Where | Model | Decks |
|---|---|---|---|
| SAE to DOUT | ss -40 / ss 105 / tt | 0.845 / 0.900 / 0.609 ns | 0.860 / 0.918 / 0.625 ns |
| 0.1 mV read | ss, -40 C | 1.749 ns | 1.681 ns |
| read energy | tt | 481.5 fJ | 481.5 fJ |
| step | tt / ff, 25 C | 2.54 / 3.34 mV | 2.52 / 3.35 mV |
| code 15 | ss 25 / ff -40 | 25.1 / 43.5 mV | 24.5 / 42.7 mV |
| drift | ff | 5.27 mV | 6.20 mV |
| reset | ss -40 / ss 105 | 0.76 / 0.93 ns | 0.69 / 0.85 ns |
| VDDV dip | tt / ss 105 | 36.5 / 33.0 mV | 36.4 / 32.4 mV |
| wake | ss, -40 C | 1.068 ns | 1.080 ns |

Over the run the worst single prediction was the 0.1 mV read after the iteration 2 move (1.73 against 2.37 ns) and the drift at ff (15 % low at the stop).

The offset model was checked against the offset bench: `signoff sim signoff/klovis_sense.toml offset --corner tt --samples 30` on the block files as they are (hand sizes, schematic) gives a sigma of 8.81 mV. The flow's law with the weights of its trip deck at those sizes (0.941 and 0.656) gives 8.08 mV, or 7.83 mV without the 2 mV left to the unsized devices, 8 % below the 30 samples, well within the spread of a sigma from 30 samples.

## Doubtful results

- The trip deck's weights are taken with 2 kohm sources on the bitlines, as the offset bench drives them. With the cells of a real array the kickback, and with it the cross nfets' weight, would differ.
- The drift budget adds the trim's drift and the offset's own drift as magnitudes. With their signs, a sample whose offset comes mostly from the cross nfets drifts with the trim and the two partly cancel.
- The decision time constant is scaled from the static balance point by a factor of about 0.14, and its sensitivity to the sizes is only as good as the geometric-mean law.
- The decks are the schematic with the block files' wire estimates. Nothing here is extracted.
