# Drawn core

The drawn core is one column's `sa_latch` and `trim_array`, 4.8 µm wide (four bitline pairs of the kit's 1.2 µm cell). `layout/core.py` places and wires both cells from the device sizes in `design/sa_latch.spice` and `design/trim_array.spice`, and `make layout` writes them to `build/layout/`. `make layout-png` redraws `doc/core_layout.png`, sa_latch on the left. Both cells pass DRC and LVS in `signoff run signoff/core.toml`, which also runs the core's carry-step row (`core_carry` is 1.08 to 1.16 steps at tt, ss and ff in the CI run of 2026-12-25) and the planted layout fault. sa_latch is 34.8 µm tall (about 168 µm²).

## sa_latch floorplan

The cell is a stack of rows, bottom to top:

| Rows | Contents |
|---|---|
| hold | VSS rail at the bottom edge, the run latch's two inverters, the PD inverter and the run clear (xrclr), VDD_AO rail |
| output | shares the VDD_AO rail, the two hold inverters of the set-reset latch and the DOUT driver, VSS rail |
| clear strip | run latch set (xrset, xrsen), then the power-down, reset and set nfets, on one diffusion with the gates contacted above it |
| SAE gate | VDDV rail, the sl inverter at the left edge and the SAE NAND (the buffer's first stage) at the right, sharing the buffer row's VSS rail |
| buffers | VSS rail, the X and Y detectors mirrored about the axis, the SAE buffer's second inverter at the right edge, VDDV rail |
| pfet strip | in the VDDV well, TP and X resets, xcpp, xcpn, Y and TQ resets, mirrored about the axis, with the cross gates and saei contacted below it |
| X and Y bars | Y bar low, X bar high, 0.75 µm apart |
| cross nfets | xcnn, xcnp, xcnp, xcnn on three islands |
| TP and TQ bars | between the cross nfets and the pair |
| input pair | one strip with dummy gates on field, INP contacted below and INN above |
| tail | folded into fingers, saei gate bar below it, VSS rail at the top edge |

A met1 strap at the left edge joins the four VSS rails, and one at the right edge joins the two VDDV rails. The detectors sit at the axis with their inputs facing it, lined up with the cross gate pads, so X and Y each rise on one straight met2 line at least 0.34 µm either side of the axis. xd and yd drop on met2 jogs through the SAE gate row to the set and reset gates of the clear strip, and a and b rise on met2 from the output row to the same strip.

The run latch, its clear and the PD inverter sit in the hold row at the bottom, as far from the core as the cell allows. Its set pair (xrset, xrsen) opens the clear strip at the left and shares a VSS region with the power-down nfet, so sl has only a short way down from the SAE gate row. The gates of that strip are too close for a pad beside each, so the sl pad sits lower and to the left, over the set pair, and the pdb pad clears the end of its poly. Four more met2 lines run straight through the output row: run_b, pdb and PD at the left, from the clear strip down to the hold row, and run at the right, from the hold row up to the NAND's run gate. In the hold row they turn at three heights (pdb in the nfets, PD on the upper pad line, run in the pfets), so none crosses another. PD is labelled on its clear strip pad.

The SAE NAND is placed so that saeb rises on one met2 line at the right edge, 0.37 µm right of saei's via, into the second inverter's input. The second inverter is mirrored, with its input at the edge and saei toward the axis. SAE crosses the SAE gate row on met1 from the sl inverter to the NAND, below the buffer row's VSS rail. Nothing of the new nets runs in the buffer row except saeb's line at the edge.

saei leaves the SAE buffer's second inverter, turns to the axis low in the buffer row and climbs the axis past the reset gate bar to the tail. On the axis it passes X and Y at the same distance, and between the buffers and the X and Y bars it also shields the X line from the Y line. The saei bar below the pfet strip is kept 0.77 µm clear of the VDDV rail.

## Matching

- Input pair: A B B A with shared tail regions, TP at the ends and TQ in the middle, dummy gates on field at the gate pitch.
- Cross nfets: B A A B. xcnp takes the middle island with X at both its ends, right above the pfet strip's X drain, and xcnn the two end islands.
- Cross and reset pfets, detectors and SAE-side routing: mirrored about the axis.
- Trim weights: mirrored about the axis, TP's and TQ's at the same heights.

The latch turned out to be far more sensitive to a few couplings than to the capacitance of its nodes. The table gives the shift of the trip point at trim code 0 when 0.5 fF is added between two nets of the extracted sa_latch. It was measured on an earlier draft of this floorplan (trip point +47 mV), in the deck of `signoff sim signoff/klovis_sense.toml resolve --corner ss --at temp=105` with the capacitor added and the deck's own split search run at code 0 alone.

| Added coupling | Trip point shift (mV) |
|---|---|
| X to saei | +38 |
| Y to saei | −44 |
| Y to TP | +38 |
| X to TQ | −28 |
| X to TP | −21 |
| Y to TQ | +27 |
| X to Y, TP to TQ | under 1 |

saei rises while X and Y are still held high, and TP and TQ fall together during integration, so a net that couples more to one side than to the other makes an offset of tens of mV from a fraction of a femtofarad. Three rules follow, and the script keeps them:

- saei runs on the axis wherever it passes X, Y or the cross nfets.
- TP and TQ reach the pair on met2 lines that run near the cell's edges past the pfet strip and the X and Y bars, then up through the gaps between the cross nfets' islands, where an X region lies on one side and a Y region on the other.
- No gate runs down beside a riser of the other node. The cross nfets' end gates turn outward just under the diffusion to their X pads, and the middle gates join under it onto one stem at the axis.

With A B B A cross nfets (X bar on the low side) the same routing gave a trip point of +15 mV, because the Y bar then faces the TP and TQ bars across the nfet row. B A A B puts the X bar there instead, and the pair's heavier TP junction (two end regions against one shared TQ region) roughly cancels what is left.

The SAE gate row and the hold row keep their nets out of the core. In the extraction, sl, run, run_b, rsm and pdb couple to none of X, Y, TP and TQ, and saeb couples 0.024 fF to X and 0.005 fF to TQ. The buffer's first stage used to sit in the buffer row beside the Y detector, where SAE coupled 0.038 fF to Y and the saeb bar under both detectors 0.076 fF to X and 0.059 fF to Y. Those couplings held the trip point down by about 1.5 mV. With the three capacitors added back to the new extracted sa_latch, the tt resolve deck searching at code 0 alone gives +3.54 mV instead of +5.05 mV. On the schematic (`--schematic`) the same deck gives +0.37 mV, with the old first stage as with the NAND.

## Size changes

Every device size is read from the block files. A finger taller than 1.0 µm (3.0 µm in the input pair) is split into rows of equal fingers that share their regions on li and their gates on poly, with no finger under 0.42 µm. The devices of one strip are split into the same number of rows. The tail is folded into as many fingers side by side as the width takes. A matched pair narrower than 0.84 µm, or a row that no longer leaves room to the cell's edges, stops the script with a message. The hold row is placed from the clear strip's run_b region and the SAE NAND from saeb's line, and the script stops with a message when either reaches the edge or the sl inverter reaches the NAND. The script was run with the sizes in `sizing/sizes.json` (input pair 17.09/0.18 µm, tail 3.99/0.16 µm, cross nfets 0.91/0.15 µm, cross pfets 0.42/0.4 µm, resets 0.57 µm), with every listed device at its minimum, with a larger set (pair 12/0.4 µm, cross nfets 4/0.35 µm, cross pfets 2/0.3 µm, resets 1.2 µm, tail 4/1.0 µm), and with trim weights drawn from a 0.3 µm unit, and `signoff run signoff/core.toml --only drc,lvs` passed each, also with the hold and SAE gate rows drawn. The trim spines move toward the edges once the longest weight would bring the TP and TQ weights closer than the diffusion spacing.

## Extracted parasitics

Wiring capacitance of each net from `signoff extract signoff/core.toml sa_latch trim_array` (extracted layout, tt), summed over its couplings. The previous floorplan had the SAE buffer's first stage as an inverter in the buffer row, no run latch and a 1.0 µm tail. The "now" column was extracted with a 1.5 µm tail, before the block file went back to 1.0 µm, so the tail's own couplings are a little smaller in the drawn core as it stands.

| Net | Previous (fF) | Now (fF) |
|---|---|---|
| X | 3.93 | 3.90 |
| Y | 3.74 | 3.70 |
| saei | 4.87 | 5.09 |
| TP | 2.64 | 2.64 |
| TQ | 2.57 | 2.57 |
| tail | 1.55 | 1.59 |
| a | 2.09 | 2.27 |
| b | 1.69 | 2.02 |
| xd | 1.12 | 1.71 |
| yd | 1.13 | 1.64 |
| saeb | 1.31 | 1.40 |
| SAE | 0.49 | 1.42 |
| sl | | 1.08 |
| run | | 3.37 |
| run_b | | 2.29 |
| pdb | | 2.78 |
| trim_array TP, TQ | 0.70, 0.70 | 0.70, 0.70 |

| Coupling | Previous (fF) | Now (fF) |
|---|---|---|
| X to Y | 0.94 | 0.94 |
| X to VSS | 0.75 | 0.75 |
| saei to VDDV | 1.07 | 1.12 |
| saei to VSS | 1.08 | 1.12 |
| X to TP | 0.28 | 0.28 |
| Y to TP | 0.17 | 0.17 |
| TQ to Y | 0.17 | 0.17 |
| xd to yd | 0.23 | 0.51 |
| TP to tail | 0.30 | 0.30 |
| TP to TQ | 0.49 | 0.49 |
| saei to X, Y | 0.85, 0.79 | 0.85, 0.79 |
| saei to tail | 0.19 | 0.28 |
| saeb to X, Y | 0.076, 0.059 | 0.024, 0 |
| SAE to Y | 0.038 | 0 |

The core's own nets moved by less than 0.05 fF. saei grew by 0.22 fF, 0.09 fF of it to tail, now 1.5 µm wide, and 0.07 fF to xd, which the mirrored second inverter's drain now faces. xd and yd gained about 0.55 fF each on their lines through the SAE gate row, where they run side by side. SAE now crosses the SAE gate row on met1. Feeding the reset gate bar from the buffer's side instead of up the axis cut saei to 4.18 fF on the previous floorplan, but X to Y rose to 1.13 fF, the resolve delay at ss and 105 °C rose by 17 ps and the trip point at code 0 moved to +8.8 mV. trim_array's TP and TQ are mostly its poly spines between the weights and were left as drawn.

## Results

From `signoff sim signoff/klovis_sense.toml resolve` (extracted core, worst of six reads). The trip point at code 0 is taken from the run deck that signoff leaves in `build/signoff/klovis_sense.sim.resolve/spec/resolve/CORNER/run.sp`, with the trim code set to 0 at the start and the split search run at that code alone (12 halvings of ±100 mV, so to 0.05 mV). The full deck, which searches code 0 after code −15, gives the same figures within 0.1 mV.

| Corner | Resolve delay, previous (ns) | Resolve delay, now (ns) | Trip at code 0, previous (mV) | Trip at code 0, now (mV) |
|---|---|---|---|---|
| tt, 1.8 V, 25 °C | 0.743 | 0.683 | +3.1 | +5.05 |
| ss, 1.62 V, −40 °C | 1.085 | 1.007 | +3.0 | +4.52 |
| ss, 1.62 V, 105 °C | 1.131 | 1.028 | +3.1 | +5.00 |
| ff, 1.98 V, 105 °C | 0.596 | 0.543 | +2.7 | +4.86 |

The "now" columns were taken with a 1.5 µm tail. The block file has since gone back to the 1.0 µm tail, which the layout script folds the same way, and the CI run of 2026-12-25 gives 0.749, 1.091, 1.137 and 0.601 ns in the order of the table, against the specification's 1.2 ns. Most of the delay gain above came with the wider tail, since the schematic alone went from 0.585 to 0.520 ns at tt. The trip point at code 0 now lies between +4.5 and +5.1 mV at every corner, about 2 mV above the previous floorplan for the reason given under Matching, and still moves less than 0.6 mV with corner and temperature.

With the 1.5 µm tail, `signoff sim signoff/klovis_sense.toml energy --corner tt` gave 458.9 fJ a read (extracted core), against 433.3 fJ with the previous floorplan (433.6 fJ when first measured) and the specification's 400 fJ. The schematic alone went from 369.4 to 386.7 fJ with the NAND, the run latch and the wider tail, so the wiring now adds 72.2 fJ, 8.4 fJ more than before. Of that, 5.7 fJ is on VDD (mostly sl, which switches on every read, and the longer xd and yd), 1.3 fJ on the inputs, where SAE now crosses the SAE gate row, and 1.3 fJ on VDD_AO. With the 1.0 µm tail the CI run of 2026-12-25 gives 451.3 fJ.

On the previous floorplan the latch's own VDDV charge, measured in the same deck through a zero-volt source in the latch's VDDV, was near 244 fJ a read. Its falling saei edge sets how long the reset pfets and the tail conduct together, and the saei variant above read 5 fJ lower, about 7 fJ for each femtofarad taken off saei. That is more than the smaller X, Y, TP and TQ save, which pointed at the SAE buffer's pull-down (xsb2n). A schematic run with xsb2n at 1.26 µm in place of 0.63 µm read 5 fJ more, not less (see the read energy failure note), so that lever was not taken. The latch's VDDV charge was not measured again on this floorplan.
