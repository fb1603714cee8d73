# Trim step

Trip point of a nominal column (no mismatch) against the trim code, in mV, from `make trim-steps` (benches/trim_steps.py, schematic). The step is the average per code from code 0.

| corner | code -15 | -8 | -1 | 0 | +1 | +8 | +15 | step at +-1 | step at +-15 | in 2.5 to 3.5 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | -49.49 | -28.54 | -3.20 | +0.37 | +4.13 | +29.37 | +50.27 | 3.66 | 3.33 | no |
| ss, 1.62 V, -40 C | -32.01 | -18.38 | -1.73 | +0.27 | +2.42 | +19.07 | +32.59 | 2.08 | 2.15 | no |
| ss, 1.62 V, 105 C | -38.50 | -22.09 | -2.32 | +0.32 | +3.05 | +22.78 | +39.14 | 2.69 | 2.59 | yes |
| ff, 1.98 V, 105 C | -65.75 | -38.06 | -4.47 | +0.37 | +5.49 | +38.99 | +66.63 | 4.98 | 4.41 | no |
| ff, 1.98 V, -40 C | -60.18 | -34.94 | -4.08 | +0.32 | +5.05 | +35.77 | +61.01 | 4.57 | 4.04 | no |
