# Power gate wake missed 1.5 ns at ss, -40 C

The first power gate took PDBH from the shifter and made PDH by inverting PDBH. The eight keeper gates (l = 1 µm, about 30 fF with the wire) then sat in the wake path, and the header (w = 60 µm) opened only 0.68 ns after PD fell. The block bench `benches/blocks/power_gate.sp` at ss, 1.62 V, −40 °C gave a wake of 1.55 ns against the 1.5 ns target (schematic).

Fix: PDH now has its own two inverters from the shifter, and PDBH is made from PDH, so the keepers turn off after the header opens and load nothing on the timed edge. That alone brought the wake to 1.23 ns. The header was then widened to 80 µm for margin, which costs no measurable leakage at l = 0.3 µm. The same bench now gives 1.13 ns (`make power-blocks`, schematic).
