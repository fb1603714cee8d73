# Split searches were off by up to 2 mV at a coarse time step

The first offset bench ran its transient with a 50 ps largest step to save time. Against the
same 30 samples run at a 2 ps step, single samples moved by up to 2 mV (offset bench, tt,
schematic); 5 ps agreed with 2 ps within 0.08 mV, and a 20 ps step within 0.3 mV.

Cause: the latch's decision at a split of a few millivolts depends on the integration of small
current differences, which a coarse step does not resolve.

Fix: every bench that searches a split (offset, trimmed, drift, resolve) limits the step to 10 ps
or less.

A deck that holds the logic runs with a tolerance seven times tighter (ngspice sets trtol to 1
when XSPICE devices are present), so its step was measured again. On three samples at each of tt,
ss and ff, the trimmed deck with its residual search at a 14.25 ps longest step gave the same
codes as at 4.75 ps and trips within one search step (0.0625 mV). At 19 ps, tried on an earlier
form of the deck, seven of the nine trips moved by one or two steps (schematic, trimmed bench
run by hand).
