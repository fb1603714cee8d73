# The first fire after the operating point read the wrong way

The drift bench's check of the same sample reads 0.25 mV either side of the trip that the
calibration run found. On sample 2 of the drift row at tt it failed, although a search with the
held code at 25 C found the same trip, -1.906 mV, as calibration (schematic). The read at
0.25 mV below the trip, the first fire after the operating point, gave 1, and the next two reads
were right.

Cause: the column starts from its operating point rather than from the reset of a previous fire,
and its first decision is off by a few tenths of a millivolt.

Fix: every pass of `held_code.sp` and `small_input.sp` ignores its first fire.
