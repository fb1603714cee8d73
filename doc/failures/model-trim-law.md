# The model's trim transfer sat a third above the transistors

The model's first trim law balanced the side capacitances alone, Vtrip = 2 (Id/gm) (C_P - C_Q) / (C_P + C_Q).
On the extracted core it put code +15 at 47.6 mV above code 0 at tt, where the held-code deck on the
same netlist gives 38.3 mV (`make trim-transfer`), and its step at code +1 at 3.8 mV against 2.8 mV.
It had been checked against the schematic's trim steps (49.9 mV at code +15), which hid the gap.

Cause: each side must remove the charge of X as well as that of TP before the cross pfet opens,
and X carries no trim weight, so its charge dilutes the trim. The law left it out, although the
model's own integration equation counts it.

Fix: the shared law in `sizing/equations.py` (`trim_shift`) balances the charges
Q = C_TP (V1 + V2) + C_X V2 of the two sides. With it the model sits 4 to 10 % below the
transistors at code +15 and within 0.2 mV of their CAL shift at ff (model bench, extracted core,
`make transfer-tables`; figures in "Model of the column").
