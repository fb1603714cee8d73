# PRE_B path energy is over its budget (open)

The PRE_B path (the PRE_B input, the NOR and inverter, and the twelve bitline pfet gates on `pre_gate`) takes 70.8 fJ a read at tt in `benches/blocks/precharge_eq.sp`, against the 45 fJ that the read energy budget gives it (schematic, `make power-blocks`). About two thirds of it is `pre_gate` itself, which is charged from VDD once a read.

Cause: restoring a 200 mV split to 2 mV in 1.5 ns at ss, −40 °C needs about 1 µm precharge pfets. With the same bench and buffer, 0.9 µm pfets leave 2.4 mV at ss, −40 °C for 67.9 fJ at tt, and 0.7 µm leave 6.6 mV for 62.1 fJ, so no width meets both targets.

Status: not fixed. The restore target is kept because a split left on a pair adds to the next read's offset. Recharging four bitlines after a 50 mV split takes 4 × 60 fF × 50 mV × 1.8 V ≈ 22 fJ (by hand) against its 45 fJ budget, so the two lines together stand near 93 fJ against 90 fJ. The read energy row of the specification (400 fJ) decides whether this needs a change in topology.
