# Smaller integration nodes raised the untrimmed offset

Drawing the trim weights by length took about 7 fF off each of TP and TQ, which was the point, but
the untrimmed offset sigma over 30 seeds at tt rose from 8.1 to 10.1 mV (scratch split search on
the column, schematic). A 10 mV shift on a gate moved the trip by 9.6 mV for xinp and by 5.5 mV
for xcnp, against 4.1 mV for xcnp before: with less charge to remove from TP, the cross nfet's
threshold error reaches the input at a larger gain, and the 1.5/0.2 um device has a threshold
sigma near 11 mV by the kit's mismatch expression.

Fix: the cross nfets grew to 2/0.25 um, which took the sigma back to 8.9 mV at the same seeds, for
about 8 fJ a read and 40 ps at ss, 105 C. Their size is now the sizing flow's to set, with this
gain in its offset equation.
