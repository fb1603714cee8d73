# The sizing flow stops on conflicting budgets (open)

`make size CORNER=ss` with the plan's budgets and no overrides stops after 7 iterations (5 min
28 s wall, 277 ngspice runs) and writes no `sizing/sizes.json`, so the block files keep their
hand sizes. At the sizes where it stopped, the flow's decks of the real blocks (schematic) give:

| Budget | Condition | Decks | Budget |
|---|---|---|---|
| read energy, worst of codes 0 and +-15 | tt | 481.5 fJ | 360 fJ |
| code 15 in sigmas of the untrimmed offset | ss, 25 C | 3.43 | 4.5 |
| 0.1 mV split, SAE to DOUT | ss, -40 C | 1.681 ns | 1.34 ns |
| drift with the 25 C code | ff | 6.20 mV | 6.0 mV |
| resolve delay | ss, 105 C | 0.918 ns | 0.90 ns |

Every other budget was met there. From the hand sizes (first iteration) the decks gave 387.5 fJ,
4.37 sigmas, 1.563 ns, 9.5, 8.9 and 10.4 mV of drift at tt, ss and ff, and 1.78 ns of reset at
ss, -40 C, so ten budgets missed at the start.

Cause: each budget that the flow met on the way (the reset of X, Y, TP and TQ within 1.0 ns, the
drift at tt and ss, the untrimmed offset, the far-code read) grew the reset pfets, the cross
pair and the tail, and the energy rose with them. With those held, the equations bring the
energy no lower than about 456 fJ within a factor 1.5 of the stop sizes. They also find these pairs
impossible to meet together: the trim range with the decision time and with the drift at ff,
the decision time with the drift at ff, and the energy with each of the other four. The drift budget adds the trim gain's drift
(7 to 10 % of code 15 from 25 C to either end) to the offset's own, which is why code 15 must
stay small, while the range budget and the far-code read (code 15 under 45 mV at tt, so that
the energy row's reads at +-15 are correct) tie it to the untrimmed offset. About 186 fJ of the
energy is outside the devices the flow sizes (the output chain on VDD_AO takes 50 fJ against
its 25 fJ share, the precharge and PRE_B path about 86 fJ).

Fix: not made. Meeting all budgets needs a decision in the plan: a smaller output chain and
precharge, a topology whose trim gain drifts less with temperature, or budgets that allow the
energy. The flow's stop message and `build/size/ss/stop.json` carry the figures.
