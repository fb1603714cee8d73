# The wake bench could not time a read that settled at the end of its window

With slow transistors and the kit's nominal resistor and capacitor parameters (a crossing outside
the sign-off corners), the wake bench stopped with "DOUT crossing of column 4 not measured" at one
release phase. Read 1 of column 4 was right at the end of its window, past 90 % of VDD_AO, but it
crossed that level within the last time step before the window's end, where ngspice's `when`
measure does not find it.

Fix: when a read is right and toggled but the crossing escapes the measure, the bench takes the end
of the window as its valid time. DOUT is past the level there, so this bounds the crossing from
above and can only lengthen the wake. The crossing then gives 7.27 ns ("Crossings of the
specification's ranges"), and the sign-off corner is unchanged at 7.31 ns (CI run of 2026-12-26).
