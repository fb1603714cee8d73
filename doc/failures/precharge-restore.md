# Precharge left 2.7 mV of a 200 mV split at ss, -40 C

With 1 µm precharge pfets and a minimum NOR and inverter in front of them, `pre_gate` reached half supply 0.29 ns after PRE_B fell at ss, 1.62 V, −40 °C. The bitline pair then had only about 1.2 ns of precharge inside the 1.5 ns window, and `benches/blocks/precharge_eq.sp` left 2.66 mV on the low bitline against the 2 mV target (schematic). The pfets could not simply be widened, because their gates already dominate the PRE_B path energy.

Fix: the NOR's PDH pfet, whose gate never moves during reads, was widened to 3 µm so that the PRE_B pfet alone sets the rising edge, and the `pre_gate` pull-down went from 1 to 1.5 µm. The restore is now 1.51 mV and the equalization 0.10 mV at that corner (`make power-blocks`, schematic).
