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

Since then the figure has been taken on the drawn core (sa_latch and trim_array extracted, the
other blocks on the schematic), with the bitline cell of two minimum nfets that gives about 70 mV
at SAE. The changes below were each run with `signoff sim signoff/klovis_sense.toml energy
--corner tt`; a schematic figure is from a copy of the project with the layout keys removed.

| Attempt | Read energy | Other effect | Kept |
|---|---|---|---|
| Wire estimates of the drawn blocks replaced by the extracted core, first floorplan | 437 fJ extracted | | yes |
| Core redrawn with less wiring on X, Y, TP, TQ and the detectors | 433.6 fJ extracted | resolve delay at ss, 105 C from 1.325 to 1.131 ns | yes |
| Tail 1.5 um in place of 1 um | +7 fJ on the schematic | resolve delay 0.07 to 0.1 ns faster | no, the 1 um tail meets the resolve rows on the redrawn core |
| SAE buffer's second nfet 1.26 um in place of 0.63 um | +5 fJ on the schematic | | no |
| Mux pfets 0.84 um in place of 1.2 um | -2.6 fJ on the schematic | more lag from BL to SL | no |
| Cross nfets 1.5/0.25 um in place of 2/0.25 um | -6.5 fJ on the schematic | larger share of offset from the cross pair | no |
| Run latch set by a pfet stack instead of the sl inverter | -6 fJ on the schematic | the latch never sets at ss, -40 C (run-set-pfet.md) | no |

The run latch that holds the latch off after a wake (the SAE NAND, the sl inverter and their
wiring) costs about 10 fJ on the schematic and 8 fJ of wiring, and is kept because without it a
release while SAE is high fires the latch on the rising VDDV. With it the read energy is 451.3 fJ
at tt on the extracted core (worst of codes -15, 0 and +15). Of that, the extracted wiring of the
core adds about 64 fJ to the schematic's figure, and most of it is on nets that swing every read
(TP, TQ, X or Y, saei, saeb and the detectors).

None of the levers left within this topology is near the 51 fJ that is missing. The TP and TQ
nodes with their trim weights swing rail to rail every read and hold about half of the latch's
charge, and the DOUT load of 13 fF toggles with the data. The row stays in signoff/pending with
its best figure.
