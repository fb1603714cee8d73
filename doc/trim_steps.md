# Trim step

Trip point of a nominal column (no mismatch) against the trim code, in mV, from `make trim-steps` (benches/trim_steps.py, schematic). The step is the average per code from code 0.

| corner | code -15 | -8 | -1 | 0 | +1 | +8 | +15 | step at +-1 | step at +-15 | in 2.5 to 3.5 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | -47.49 | -27.51 | -3.83 | -0.02 | +3.78 | +27.47 | +47.49 | 3.81 | 3.17 | no |
| ss, 1.62 V, -40 C | -30.64 | -17.55 | -2.37 | +0.02 | +2.37 | +17.55 | +30.64 | 2.37 | 2.04 | no |
| ss, 1.62 V, 105 C | -38.11 | -21.90 | -3.00 | -0.02 | +3.00 | +21.90 | +38.11 | 3.00 | 2.54 | yes |
| ff, 1.98 V, 105 C | -59.94 | -34.74 | -4.86 | -0.02 | +4.81 | +34.69 | +59.94 | 4.83 | 4.00 | no |
| ff, 1.98 V, -40 C | -54.37 | -31.57 | -4.42 | -0.02 | +4.37 | +31.57 | +54.32 | 4.39 | 3.62 | no |
