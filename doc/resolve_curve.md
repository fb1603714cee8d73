# Resolve delay against the input split

SAE to DOUT in ns, worst of codes -15, 0 and +15 and of both data, with the split applied about the trip point that the resolve bench's search finds. From `make resolve-curve` (benches/resolve_curve.py), sa_latch and trim_array extracted, the other blocks schematic, no mismatch.

| corner | 2 mV | 5 mV | 10 mV | 20 mV | 50 mV | 100 mV |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 0.916 | 0.859 | 0.819 | 0.784 | 0.749 | 0.738 |
| ss, 1.62 V, -40 C | 1.333 | 1.226 | 1.167 | 1.123 | 1.091 | 1.085 |
| ss, 1.62 V, 105 C | 1.417 | 1.322 | 1.255 | 1.195 | 1.137 | 1.118 |
| ff, 1.98 V, 105 C | 0.732 | 0.693 | 0.663 | 0.635 | 0.601 | 0.586 |
