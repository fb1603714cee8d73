# Run latch set by a pfet stack

To save the SAE inverter on VDDV (sl) and its swing on every read, we tried setting the run latch
directly from SAE: two series pfets on VDD_AO, one gated by SAE and one by PD, pulled `run` high
while SAE was low, and the hold nfet xran was lengthened to 0.5 um so that they could overpower it.
The read energy fell by 6 fJ (energy bench, tt, schematic).

Two faults showed on the schematic. At ss, -40 C the series pfets only lifted `run` to 0.22 V
against xran, so the latch never set and no column fired on the first read after a wake (wake
bench: "read 1 is wrong even when released 4.9 ns before it fires"). And with 0.15 um pfets on
VDD_AO, the always-on leakage rose from 44 to 219 nA at ff, 105 C (leakage bench). A longer hold
device would fix the first, but with VDD at 1.62 V and VDD_AO at 1.98 V a high SAE leaves the SAE
pfet 0.36 V on, and the same hold device must keep `run` low against it after a wake.

Fix: the set stays an nfet stack on run_b driven by sl, an inverter of SAE on VDDV, which has
full gate drive at every corner and no ratio to hold.
