# Trim sign bit moved the threshold by itself

With the magnitude at 0, setting TS alone moved the trip point by 5.5 mV (tt, 25 C, schematic,
scratch search deck), although no unit capacitor was switched on.

Cause: each unit's source and drain were driven by a NAND2 of TS and TM. With TM at 0 the drive
node is high either way, but it is held by one pfet or by two in parallel according to TS. When
TP falls by 1.8 V the overlap capacitance of the off units kicks the drive node, and a weaker
holder lets it follow further, which lowers the effective capacitance on that side.

Fix: the decode (NOR2 of the sign and the inverted magnitude bit) is followed by one inverter per
drive node, so every drive node is held by exactly one device in either state. The inverters grow
with the bit weight, so each node bounces by the same fraction and the steps stay equal. After
the fix codes +1 and -1 moved the trip by +4.9 and -4.9 mV and code 0 sat at -0.08 mV.
