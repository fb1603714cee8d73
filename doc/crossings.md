# Crossings of the specification's ranges

Each block's shortest bench was run once outside CI at the crossings that the specification's
supply and temperature ranges allow, besides the three sign-off corners. All figures are from the
schematic.

| Bench | Condition | Figure | Run |
|---|---|---|---|
| resolve | ss, VDD 1.62 V, VDD_AO 1.98 V, -40 C | 0.92 ns, no wrong read | `signoff sim signoff/klovis_sense.toml resolve --corner ss --at vdd_ao=1.98` |
| resolve | ff, VDD and VDD_AO 1.62 V, 105 C (fast and hot at low supply) | 0.83 ns, no wrong read | `signoff sim ... resolve --corner ff --at vdd=1.62 --at vdd_ao=1.62` |
| resolve | ff, VDD 1.98 V, VDD_AO 1.62 V, 105 C | 0.68 ns, no wrong read | `signoff sim ... resolve --corner ff --at vdd_ao=1.62` |
| power_gate, precharge_eq, column_mux | tt; ss at -40 and 105 C; ff at 105 C; ff with VDD/VDD_AO at 1.98/1.62 and 1.62/1.98 V; ss, -40 C at 1.62/1.98 and 1.98/1.62 V | see the power gate, precharge and mux notes | `make power-blocks` |
| trim_array with the latch | tt, 25 C; ss at -40 and 105 C; ff at 105 and -40 C | trim steps in the trim step table | `make trim-steps` |

Passives against transistors: the design's only passive is the decoupling MIM capacitor on VDDV,
which the wake and leakage benches simulate with the kit's cap_mim_m3_1 model. No resistor is used.
The MIM capacitance sets how fast VDDV rises after a release, so the wake bench was also run with
slow transistors and nominal passives. Its deck from `signoff sim signoff/klovis_sense.toml wake
--corner ss --at temp=-40` (sa_latch and trim_array extracted) was run by hand with the kit's
nominal resistor and capacitor parameters in place of the high ones. The first run stopped with
"DOUT crossing of column 4 not measured": at one release phase, read 1 of column 4 crossed 90 %
of VDD_AO within the last time step before the end of its window, where the measure does not see
it. The bench now takes the end of the window as that read's valid time, which bounds it from
above, and the run gives a wake of 7.27 ns (7.31 ns with high passives, the sign-off corner).
