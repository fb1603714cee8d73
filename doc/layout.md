# Drawn core

The drawn core is one column's `sa_latch` and `trim_array`, 4.8 µm wide (four bitline pairs of the kit's 1.2 µm cell). `layout/core.py` places and wires both cells from the device sizes in `design/sa_latch.spice` and `design/trim_array.spice`, and `make layout` writes them to `build/layout/`. `make layout-png` redraws `doc/core_layout.png`, sa_latch on the left. Both cells pass DRC and LVS in `signoff run signoff/core.toml`, which also runs the core's carry-step row and the planted layout fault.

## sa_latch floorplan

The cell is a stack of rows, bottom to top:

| Rows | Contents |
|---|---|
| output | VDD_AO rail at the bottom edge, the two hold inverters of the set-reset latch and the DOUT driver, VSS rail |
| clear strip | set, reset and power-down nfets on one diffusion, their gates contacted above it |
| buffers | VSS rail, the X and Y detectors mirrored about the axis, the SAE buffer's two inverters at the edges, VDDV rail |
| pfet strip | in the VDDV well, TP and X resets, xcpp, xcpn, Y and TQ resets, mirrored about the axis, with the cross gates and saei contacted below it |
| X and Y bars | Y bar low, X bar high, 0.75 µm apart |
| cross nfets | xcnn, xcnp, xcnp, xcnn on three islands |
| TP and TQ bars | between the cross nfets and the pair |
| input pair | one strip with dummy gates on field, INP contacted below and INN above |
| tail | folded into fingers, saei gate bar below it, VSS rail at the top edge |

A met1 strap at the left edge joins the three VSS rails. The detectors sit at the axis with their inputs facing it, lined up with the cross gate pads, so X and Y each rise on one straight met2 line at least 0.34 µm either side of the axis. xd and yd drop on short met2 jogs to the set and reset gates of the clear strip. The clear strip lies between the latch and the buffers, so a, b, xd and yd never cross a row they do not use.

saei leaves the SAE buffer, turns to the axis low in the buffer row and climbs the axis past the reset gate bar to the tail. On the axis it passes X and Y at the same distance, and between the buffers and the X and Y bars it also shields the X line from the Y line. The saei bar below the pfet strip is kept 0.77 µm clear of the VDDV rail.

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

## Size changes

Every device size is read from the block files. A finger taller than 1.0 µm (3.0 µm in the input pair) is split into rows of equal fingers that share their regions on li and their gates on poly, with no finger under 0.42 µm. The devices of one strip are split into the same number of rows. The tail is folded into as many fingers side by side as the width takes. A matched pair narrower than 0.84 µm, or a row that no longer leaves room to the cell's edges, stops the script with a message. The script was run with the sizes in `sizing/sizes.json` (input pair 17.09/0.18 µm, tail 3.99/0.16 µm, cross nfets 0.91/0.15 µm, cross pfets 0.42/0.4 µm, resets 0.57 µm), with every listed device at its minimum, with a larger set (pair 12/0.4 µm, cross nfets 4/0.35 µm, cross pfets 2/0.3 µm, resets 1.2 µm, tail 4/1.0 µm), and with trim weights drawn from a 0.3 µm unit, and `signoff run signoff/core.toml --only drc,lvs` passed each. The trim spines move toward the edges once the longest weight would bring the TP and TQ weights closer than the diffusion spacing.

## Extracted parasitics

Wiring capacitance of each net from `signoff extract signoff/core.toml sa_latch trim_array` (extracted layout, tt), summed over its couplings, against the previous floorplan of this script:

| Net | Previous (fF) | Now (fF) |
|---|---|---|
| X | 4.78 | 3.93 |
| Y | 4.64 | 3.74 |
| saei | 4.46 | 4.87 |
| TP | 4.14 | 2.64 |
| TQ | 2.89 | 2.57 |
| tail | 1.66 | 1.55 |
| a | 2.70 | 2.09 |
| b | 2.29 | 1.69 |
| xd | 2.14 | 1.12 |
| yd | 2.08 | 1.13 |
| saeb | 0.81 | 1.31 |
| trim_array TP, TQ | 0.70, 0.70 | 0.70, 0.70 |

| Coupling | Previous (fF) | Now (fF) |
|---|---|---|
| X to Y | 1.18 | 0.94 |
| X to VSS | 1.46 | 0.75 |
| saei to VDDV | 1.65 | 1.07 |
| saei to VSS | 1.49 | 1.08 |
| X to TP | 0.83 | 0.28 |
| Y to TP | 0.71 | 0.17 |
| TQ to Y | 0.62 | 0.17 |
| xd to yd | 0.69 | 0.23 |
| TP to tail | 0.63 | 0.30 |
| TP to TQ | 0.58 | 0.49 |
| saei to X, Y | 0.19, 0.42 | 0.85, 0.79 |

saei is the one net that grew, because its line now climbs the axis from the buffer row. Feeding the reset gate bar from the buffer's side instead cut saei to 4.18 fF, but X to Y rose to 1.13 fF, the resolve delay at ss and 105 °C rose by 17 ps and the trip point at code 0 moved to +8.8 mV. trim_array's TP and TQ are mostly its poly spines between the weights and were left as drawn.

## Results

From `signoff sim signoff/klovis_sense.toml resolve` (extracted core, worst of six reads) and the trip point that the same bench's search finds at trim code 0:

| Corner | Resolve delay, previous (ns) | Resolve delay, now (ns) | Trip at code 0, previous (mV) | Trip at code 0, now (mV) |
|---|---|---|---|---|
| tt, 1.8 V, 25 °C | 0.843 | 0.743 | +2.1 | +3.1 |
| ss, 1.62 V, −40 °C | 1.286 | 1.085 | −3.1 | +3.0 |
| ss, 1.62 V, 105 °C | 1.325 | 1.131 | +1.4 | +3.1 |
| ff, 1.98 V, 105 °C | 0.650 | 0.596 | +5.1 | +2.7 |

The specification's limit is 1.2 ns (Binding rows). The trip point at code 0 is the search's result printed from the same deck. It now lies between +2.7 and +3.1 mV at every corner, so it takes a little of the trim range and moves less with temperature than before.

`signoff sim signoff/klovis_sense.toml energy --corner tt` gives 433.6 fJ a read (extracted core), against 436.3 fJ with the previous floorplan and the specification's 400 fJ. The VDD_AO part fell from 65.8 to 61.9 fJ with a, b, xd and yd. The latch's own VDDV charge, measured in the same deck through a zero-volt source in the latch's VDDV, stayed near 244 fJ a read (242.7 fJ before). Its falling saei edge sets how long the reset pfets and the tail conduct together, and the saei variant above read 5 fJ lower, about 7 fJ for each femtofarad taken off saei. That is more than the smaller X, Y, TP and TQ save, so the SAE buffer's pull-down (xsb2n) is a better lever on the read energy than the core's wiring.
