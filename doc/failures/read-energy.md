# Read energy over the specification's 400 fJ (open)

The energy bench (one column, four reads cycling SEL, alternating data so that DOUT toggles every
read) gives 503 fJ per read at tt on the schematic, against the specification's 400 fJ. Splitting
the column's supplies in a scratch copy of the bench (tt, schematic) showed where it goes: the
latch on VDDV about 320 fJ, the precharge on VDD about 120 fJ, the mux selects about 23 fJ and the
DOUT driver on VDD_AO about 29 fJ.

Cause: TP and TQ swing rail to rail every read, and each carries about 26 fF, of which about
12 fF are the 31 trim elements in their off state (overlap and fringe of a minimum nfet). The
plan's own trim figures (a 0.9 fF unit, a 3 mV step and an overdrive near 0.18 V) call for about
26 fF on each side, which alone is about 170 fJ at 1.8 V, more than the 150 fJ that the plan
budgeted for the latch. The input pair also pulls about 18 fC from the selected bitline pair when
its channel turns on fully at the end of a decision, so the precharge restores about 200 mV of
common-mode kickback on top of the develop split.

Attempts, each with its result (tt, schematic):

| Attempt | Read energy | Other effect | Kept |
|---|---|---|---|
| Smaller SAE buffer, tail (1/0.35 um), reset pfets (0.6 um) and wire estimates | 470 fJ | worst resolve delay at ss up by about 90 ps | partly |
| Tail released by a done detector once X or Y has fallen | 513 fJ | the undecided node stays near 0.6 V and its detector inverter draws crowbar current for 2 ns | no |
| Input pair 4/0.3 um in place of 6/0.3 um | 470 fJ | untrimmed offset sigma 11.7 mV (offset bench, 30 samples) | no |
| Latch without TP/TQ reset | 442 fJ | trim step at ss, -40 C fell to 0.55 mV (see pq-reset-attempt.md) | no |

The row stays in signoff/pending with its best figure. The precharge restore target and the
kickback are the next levers.
