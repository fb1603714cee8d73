# Trim transfer at the sign-off corners

Trip point of a nominal column (no mismatch) against the trim code, in mV, from `make trim-transfer` (benches/trim_transfer.py), sa_latch and trim_array extracted, the other blocks schematic. The plot draws the model's transfer from its tables (`make transfer-tables`), placed at the transistors' trip at code 0.

| corner | -15 | -8 | -1 | 0 | +1 | +8 | +15 |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | -34.79 | -17.90 | +1.88 | +4.61 | +7.45 | +26.49 | +42.90 |
| ss, 1.62 V, -40 C | -23.02 | -11.30 | +2.37 | +4.08 | +5.88 | +19.12 | +30.44 |
| ff, 1.98 V, 105 C | -45.78 | -24.29 | +0.90 | +4.37 | +8.08 | +32.59 | +53.54 |
