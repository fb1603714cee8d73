# Column mux lagged the bitline split by 58 ps at ss, -40 C

With 1.5 µm transmission-gate pfets the split on SL and SLB trailed the bitline split by 58 ps during develop in `benches/blocks/column_mux.sp` at ss, 1.62 V, −40 °C, against a 50 ps target (schematic). The nfet half carries almost nothing at a common mode near VDD, so the pfet resistance and the latch input gates set the lag alone.

Fix: the pfets were widened to 2.5 µm. The lag is now 40 ps at that corner, and the select energy is 29 fJ a read at tt, inside its 40 fJ budget (`make power-blocks`, schematic).
