# Sizing flow

The devices of the latch core, the trim elements and the power gate are sized by `make size CORNER=ss`. The flow fits the coefficients of first-order device equations to ngspice operating points, solves the column's delay, offset, trim, energy, wake, droop and leakage equations for the least gate area with scipy, adjusts widths in ngspice until the DC targets hold, checks every corner with its own small decks, and repeats until nothing moves. It follows the method of B. Downing, "Automated Device Sizing to Optimize the Performance of CMOS Operational Amplifiers" (2005), sections "Implementation", "Appendix A – Coefficients of Equations" and "Appendix B – Adjust Widths for DC". The result is `sizing/sizes.json`, which the block files carry as literals and `tests/test_sizing_literals.py` holds them to.

The flow lives in `sizing/` and writes its ngspice decks and logs to `build/size/CORNER/`. It runs two ngspice jobs at a time, each on one thread, and numpy on one thread.

| File | Contents |
|---|---|
| `kit.py` | corners, model includes, the kit's mismatch expression read from `models_fet.spice` |
| `spice.py` | batch runs and strict reading of logs and tables |
| `devices.py` | single-device decks and the coefficient fits |
| `decks.py` | the flow's own latch core and header decks |
| `geometry.py` | the sizes, their bounds and the JSON layout |
| `equations.py` | the column's first-order equations |
| `solve.py` | the scipy problem |
| `flow.py` | the loop: adjust, fit, solve, check, raise targets |
| `budgets.py` | the plan's budgets and the load estimates the equations assume |

## Running it

```
make size CORNER=ss
make size CORNER=ss SIZE_BUDGETS="energy_fj=400 step_tt_tolerance_mv=0.5"
```

`CORNER` (tt, ss or ff) is where the DC targets are held and the widths adjusted. Each budget is evaluated at the corner where the plan sets it (klovis-sense architecture, section "Budgets"), so the offset, energy and trim step at tt are solved with tt's coefficients, the delay and wake with ss's, and the leakage with the fit at ff, 1.98 V, 105 °C. `SIZE_BUDGETS` overrides named budgets of `budgets.py`, and the JSON names the exact command that wrote it. A target that cannot be reached stops the flow with a non-zero exit and a message that names what fails. The JSON is written only by a run that converges.

## Device coefficients

For every corner at −40, 25 and 105 °C (nine conditions) one deck sweeps Vgs of nfet_01v8 and pfet_01v8 at twelve lengths from 0.15 to 4 µm with |Vds| = VDD/2 and takes ngspice's `vth` at each point. The current factor and the length reduction follow Downing's coefficient equation

Id = K · W / (L − 2 Ld) · (Vgs − Vt)²

because W Vov² / Id = (L − 2 Ld) / K is a straight line in L. The fit is made at Vov = 0.2 V, and K is kept as a table over L and Vov, because velocity saturation bends it above 0.3 V at short channels. Ld is a fitting coefficient here and comes out negative for the pfet. Inside the loop every device's own K is taken again at its operating point in the circuit decks (the tail's K includes its triode operation), as Downing does whenever a size or bias changes.

The capacitance factors are read from ngspice's own device capacitances at operating points, not from a charge measurement:

- `cgg` of devices in inversion with source and drain tied, at three lengths, gives Cox and an edge term per width.
- `cgso` gives the overlap per width.
- `capbd` of three junction geometries at VDD/2 reverse bias gives area, sidewall and gate-edge terms for the flow's ad = 0.29 W and pd = 2 (W + 0.29).
- The trim element's capacitance is `cgg` with its source and drain at 0 V (on) and at VDD_AO (off), averaged over gate voltages of VDDV and VDDV − 0.6 V.
- The MIM capacitance comes from an ac current through two sizes.

| Coefficient | ss, −40 °C | tt, 25 °C | ff, 105 °C |
|---|---|---|---|
| nfet K at Vov = 0.2 V, L = 0.15 µm (µA/V²) | 177 | 106 | 37 |
| nfet Vt at L = 0.15 / 0.3 / 1 µm (V) | 0.82 / 0.74 / 0.68 | 0.74 / 0.66 / 0.61 | 0.65 / 0.58 / 0.52 |
| pfet \|Vt\| at L = 0.15 / 0.3 / 1 µm (V) | 0.89 / 1.05 / 1.11 | 0.67 / 0.92 / 0.99 | 0.36 / 0.76 / 0.86 |
| nfet Cox (fF/µm²), overlap (fF/µm) | 7.81, 0.24 | 7.81, 0.25 | 7.81, 0.26 |
| trim element 0.42/0.15, on minus off (fF) | 0.306 | 0.320 | 0.324 |
| MIM (fF/µm²), added to each side (µm) | 2.23, 0.25 | 2.00, 0.15 | 1.78, 0.06 |

These come from the fit decks of the run named under Results. The MIM is indeed about 2 fF/µm² at tt; the kit adds 0.15 µm to each side.

The header's off-current per µm is fitted at ff, 1.98 V, 105 °C with VDDV at 0 V over thirteen lengths from 0.15 to 1 µm, as I/W = A1 exp(−(L − 0.15)/l1) + A2 exp(−(L − 0.15)/l2) + floor. The fast term is the leaky 0.15 µm bin (90 nA/µm), the slow one the longer channels, the floor the drain junction (2 pA/µm). It is fitted at W = 10 µm, because narrow pfets leak several times more per µm. A stack of two is fitted the same way. The single fit is within 8 % of every sample and the stacked one within 6 %.

The mismatch is the kit's own expression in the subcircuits of nfet_01v8 and pfet_01v8, read from the model files. For the nfet σVt = 3.356 mV·µm / √(WL) · (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999). For the pfet the geometry factors multiply only the global shift, so σVt = 5.856 mV·µm / √(WL).

## Equations

Sizes are in µm, capacitances in fF, currents in µA, so C V / I is in ns.

**Currents.** The tail, with its gate at VDDV, carries It = Kt Wt/(Lt − 2Ld) (VDD − Vt)², and the input pair integrates at Vov = √(It/2 / (Kin Win/(Lin − 2Ld))). Its Id/gm is Vov/2 corrected by the deck's own ratio, which matters near 0.15 V where the pair leaves strong inversion.

**Nodes.** C_X holds the drains of the cross nfet, cross pfet and reset pfet, the gates of the other side's cross pair, 2 fF of set-reset latch input and 1 fF of wire. C_TP holds the drains of the input device and reset pfet, the source of the cross nfet, 31 off trim elements and 3.5 fF of wire. The cross nfet's gate is left out of C_TP for timing, because its far side (Y) falls with TP while the latch integrates. The tail node holds the pair's Cgs and the junctions.

**Thresholds.** TP falls by V1 before the cross nfet conducts. With its source at VDD − V1 and Vt = Vt0 + γ Vsb this gives V1 = (Vt0 + γ VDD)/(1 + γ). X must then fall by V2 = |Vtp| before the pfets open.

**Delay.** The tail node first settles from its reset level (measured in the start deck with SAE low), then each side's half of the tail current takes TP down by V1 and X with TP by V2:

t_int = C_tail ΔV_tail / It + (C_TP V1 + (C_TP + C_X) V2) / (It/2)

By then the split has built ΔV0 = gm ΔVin t_int / (C_TP + C_X). The tail current still limits the winning side, so regeneration adds a slew of another VDD/2 on half the tail current and the small-signal growth, with the cross nfets at It/2 each:

t_reg = (C_X + C_TP)(VDD/2) / (It/2) + τ ln(VDD/ΔV0), τ = C_X / gm_n

The SAE buffer is two inverters at equal fanout from a minimum inverter to the SAE load (tail gate, four reset gates, 3 fF), and the output is three fanout-of-4 stages, both from the fitted inverter currents. The resolve delay is their sum with t_int and t_reg.

**Offset.** An error that changes the charge one side must remove by δQ moves the trip point by (Id/gm) δQ/Q, where Q = C_TP min(V1 + V2, VDD) + C_X V2. A cross nfet threshold error moves the charge by C_TP δVt and a cross pfet error by (C_TP + C_X) δVt, so the input-referred factors are g_n = (Id/gm) C_TP/Q and g_p = (Id/gm)(C_TP + C_X)/Q. The offset is √(σpair² + (g_n σn)² + (g_p σp)² + 2 mV²), with σ of a pair √2 σVt and the remaining 2 mV taken from the plan's budget.

**Trim step.** A unit is two elements, and the half unit one element, so xhalf is exactly half a unit. A unit adds ΔC while TP falls by V1 (its channel holds only while TP is well above threshold), and each side removes charge from TP over V1 + V2. The currents split in the ratio of the charges, which gives for k units on TP

r = k ΔC V1 / (C_TP (V1 + V2)), Vos(k) = 2 (Id/gm) r / (2 + r)

The step is Vos(1), and the step at the end of the range Vos(15) − Vos(14). The steps compress towards code 15 by about 20 %.

**Energy.** TP and TQ both discharge fully on every read and X or Y does, the other side dips by V2 and is restored, and the tail node falls from its reset level:

E = VDD² (2 C_TP + C_X) + VDD C_tail V_tail,reset + VDD C_X V2 + VDD · 0.5 · It · τ

The last term is the restoring pfet's share of the tail current during regeneration, an estimate. The SAE path's energy is VDD² C_SAE (1 + 1/fanout).

**Reset and wake.** A node charged from 0 V through a pfet is saturated until it reaches |Vt|, then settles as R_on C, so t = C |Vt| / I_sat + R_on C ln((VDD − |Vt|)/(0.02 VDD)). For the reset the larger of C_X and C_TP counts, within 1.0 ns of the 2.8 ns that SAE is low each cycle. For the wake C is the decap plus the latch nodes (which charge through the reset pfets), the header drain and 60 fF estimated for the rest of the column's VDDV.

**Droop, dip and leakage.** The droop is R_on of the header at the average read current, 400 fJ per 5 ns. The decap must hold the dip while the restoring pfet recharges the losing node, (C_X V2 + 0.5 It τ) / (C_decap + 60 fF), within the same 40 mV. The gated leakage is W I_off(L) of the header plus 10 nA left for the level shifter. The header length is rounded up, never down, because the off-current triples for every 10 nm shorter near 0.17 µm. The flow solves a single and a stacked header and keeps the smaller area.

## Adjusting widths for DC

As in Downing's Appendix B, a node is held by a source, the currents are read, and a width is scaled by their ratio. The flow does this at the chosen corner:

| Target | Deck | Width |
|---|---|---|
| input pair overdrive 0.15 to 0.20 V at the start of integration | SAE high, TP, TQ, X and Y held at VDDV | xtail, by (Vov target / Vov)² |
| cross pfets at least 0.1 V above threshold at the balance point | SAE high, X tied to Y; then X held at VDDV − \|Vtp\| − target | xcnp/xcnn, by Ip / In |
| droop at most 40 mV | header with the average read current | xhdr, by droop / target |

## Corner loop

Each iteration solves, adjusts, then runs at all nine conditions the start and balance decks (which give the next coefficients), and at tt, ss and ff a transient of the core with two reads at a 50 mV split (core delay to a VDDV/2 split of X and Y, and the charge from VDDV over a read and its reset) and a bisection of the split that balances one unit of trim, all inside one ngspice run. Wake and droop run at ss at both temperature ends, leakage at ff. Each of these figures gives a factor, deck over equation, that scales the equation at that corner in the next solve. Where a deck still misses its budget at any corner, the internal target is tightened by the worst corner's miss, as a ratio. The first two iterations solve from several starts; later ones move each size by at most 1 + 0.2/n, so the factors settle. The loop ends when no budget misses by more than 2 % and no size moves by more than 3 % or one grid step, and gives up after 16 iterations.

## Results

The run below was made with `make size CORNER=ss SIZE_BUDGETS="pfet_overdrive_min_v=-0.5 step_min_mv=1.5 step_max_mv=6.0 step_tt_tolerance_mv=0.5 energy_fj=400"` on this machine. The plan's own budgets cannot all be met (next section), so four are relaxed: the balance-point target is dropped, the trim step may lie between 1.5 and 6.0 mV at every corner and between 2.5 and 3.5 mV at tt, and the latch may take 400 fJ per read at tt. It converged in 12 iterations.

| Block | Instance | W (µm) | L (µm) |
|---|---|---|---|
| sa_latch | xtail | 3.99 | 0.16 |
| sa_latch | xinp, xinn | 17.09 | 0.18 |
| sa_latch | xcnp, xcnn | 0.91 | 0.15 |
| sa_latch | xcpp, xcpn | 0.42 | 0.40 |
| sa_latch | xrx, xry, xrp, xrq | 0.57 | 0.15 |
| trim_array | xunit, xhalf | 0.42 | 0.15 |
| power_gate | xhdr (single, not stacked) | 7.62 | 0.17 |
| power_gate | xdecap (MIM) | 4.40 | 19.99 |

Model figures (the equations with the run's fitted coefficients and deck factors) at the corners and temperature ends:

| Figure | tt, 25 °C | ss, −40 °C | ss, 105 °C | ff, 105 °C | Budget |
|---|---|---|---|---|---|
| untrimmed offset σ (mV) | 5.04 | 4.72 | 4.99 | 5.83 | 7.7 at tt |
| trim step, code 0 to 1 (mV) | 3.25 | 1.88 | 2.33 | 4.42 | 3.0 at tt, 2.5 to 3.5 |
| trim step, code 14 to 15 (mV) | 2.64 | 1.57 | 1.93 | 3.50 | |
| offset at code 15 (mV) | 44.0 | 25.8 | 31.8 | 59.0 | |
| pair overdrive (V) | 0.220 | 0.155 | 0.246 | 0.273 | 0.15 to 0.20 at ss |
| resolve delay (ns) | 0.30 | 0.41 | 0.42 | 0.24 | 0.80 at ss, −40 °C |
| latch energy per read (fJ) | 354 | 280 | 297 | 434 | 150 at tt |
| SAE path energy (fJ) | 45.3 | 36.6 | 36.4 | 54.9 | 45 at tt |
| reset to 2 % (ns) | 0.60 | 1.01 | 0.85 | 0.45 | 1.0 |
| wake to 2 % (ns) | 0.90 | 1.53 | 1.36 | 0.60 | 1.5 at ss |
| droop (mV) | 23.3 | 30.3 | 30.6 | 17.1 | 40 at ss |
| dip while sensing (mV) | 44.1 | 39.8 | 36.4 | 47.4 | 40 |
| gated leakage (nA) | | | | 31.1 | 50 at ff, 105 °C |

At tt, −40 and 105 °C the step is 2.96 and 3.54 mV, at ff, −40 °C 3.75 mV, and the steps at 25 °C at ss and ff are 2.08 and 4.08 mV.

The flow's own decks (transistors with the estimated loads above, not the block files) gave, in the same run:

| Deck figure | tt, 25 °C | ss, −40 °C | ss, 105 °C | ff, 105 °C |
|---|---|---|---|---|
| core, SAE to a VDDV/2 split of X and Y (ns) | 0.132 | 0.150 | | 0.122 |
| latch energy per read (fJ) | 355 | 280 | | 434 |
| balancing split for one unit (mV) | 3.26 | 1.89 | | 4.43 |
| wake (ns) | | 1.53 | 1.36 | |
| droop (mV) | | 30.3 | 30.7 | |
| header off-current (nA) | | | | 21.1 |
| cross pfet overdrive at the balance point (V) | 0.23 | −0.02 | 0.21 | 0.53 |

The deck-over-equation factors at the end were 1.07 to 1.44 for the core delay, 1.05 to 1.14 for the energy, 1.31 to 1.43 for the trim step, 0.99 for the wake, 0.84 to 0.90 for the droop and 1.10 for the leakage.

## Budgets the flow cannot reach

With the plan's budgets, `make size CORNER=ss` stops after 50 s: "no sizes meet the targets at this corner; closest attempt misses: balance point, offset of the pair, delay, offset of the cross pfets, energy, reset (−43.5 % each), trim step low over ss (−35.9 %), offset (−23.9 %), wake (−22.1 %) …". Three budgets conflict with the topology and the kit, and each still fails with the others relaxed:

- The balance point. At ss, −40 °C, 1.62 V the cross pfet's |Vt| (0.89 V at 0.15 µm) and the cross nfet's Vt (0.74 V at 0.3 µm) add up to more than VDD, so the balance point lies below threshold. Putting the pfets 0.1 V above threshold took cross nfets of 25.5 µm at 0.3 µm in the width adjustment of the strict run, about 80 fF on X, and the delay, energy and reset then fail.
- The trim step window. The tail's gate is on VDDV, so the pair's overdrive follows VDD − Vt of the tail, and the trim thresholds fall at ff and at high temperature. In the run above the step spreads by 2.35 times from ss, −40 °C to ff, 105 °C, where the window of 2.5 to 3.5 mV allows 1.4 times. Within one corner it moves by −10 to +12 % from 25 °C to either end.
- The latch energy. A unit must be two minimum elements so that the half unit exists, about 0.6 fF. For 3.0 mV at tt this needs C_TP of about 20 fF on each side, and both discharge on every read, so the latch takes about 355 fJ per read at tt, against a budget of 150 fJ and a limit of 400 fJ for the whole column.

## Doubtful results

- Under least gate area the cheapest capacitance on TP is the input pair's drain, so the pair grows to 17 µm and the overdrive window then needs 1.0 to 2.4 mA of tail current. The pair's 24 fF of gate on each input and its kickback onto 60 fF bitlines are not in the equations.
- Without the balance-point target the cross pfets sit 0.02 V below threshold at the balance point at ss, −40 °C, and the time constant there is 2.0 ns (0.12 ns at tt, from the decks' own transconductances). A split close to the trip point resolves slowly at ss and cold.
- The dip while sensing is constrained at ss, −40 °C only; at tt and ff it reaches 44 to 52 mV.
- The wake at ss, −40 °C is 1.53 ns on the deck, 2 % over, which the loop's 2 % tolerance accepts.
- The SAE buffer and output stages are modelled as fanout-of-4 inverters, not as the block's own gates, and the level shifter's leakage is an allowance of 10 nA.
- The step equation carries a factor of 1.3 to 1.4 against the bisection, and the core delay up to 1.44; both are taken from the decks every iteration.

## Run time

| Run | Wall | CPU | ngspice runs |
|---|---|---|---|
| `make size CORNER=ss` with the plan's budgets (stops) | 50 s | 68 s | 45 |
| `make size CORNER=ss SIZE_BUDGETS=…` as above (converges) | 4 min 8 s | 425 s | 416 |

Both were timed with `/usr/bin/time` on this machine, two ngspice jobs at a time. Downing reports 8 to 52 minutes for each case of one common-source amplifier with fitted coefficients (section "Results", "Common Source Amplifier with BSIM3 SPICE Model"), with four sizes and a supply corner. Our run sizes fourteen dimensions at nine conditions in about a tenth of that, mostly because each ngspice deck here loads the models in about 0.2 s and the equations are solved in Python in a second or two.
