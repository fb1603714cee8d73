# Latch remembered its last decision

The first sa_latch fed X and Y straight into a NAND set-reset latch. A split search on one column
gave a trip point that depended on the order of the reads: after a run of 0 decisions, reads at
-2.5 mV still gave 0, while a fixed split of -3 mV read 1 every time (tt, 25 C, schematic,
scratch search deck).

Cause: the NAND gate's input capacitance on X and Y depends on the stored state, because the
channel under the input device is formed or not according to the NAND output. The side that
decided last therefore carried a few tenths of a femtofarad more, which is several millivolts at
the latch's integration nodes.

Fix: X and Y each drive one inverter, which is in the same state on both sides at the end of
every reset, and the set-reset latch (NOR) sits behind them. A sweep of the split up and down in
0.5 mV steps then gave the same trip in both directions.
