# A free first solve took the sizes out of the equations' reach

The first version of the flow solved the first iteration over the whole size range from
several starts. From the hand sizes it moved every size by up to 111 % (input pair 6/0.3 to
5.75/0.18 um, tail 1.23 to 2.6 um, cross pfets 1 to 0.42 um), where its equations promised
all budgets within 1.3 %. The decks then gave 2.37 ns for the 0.1 mV split at ss, -40 C
(1.56 ns before) and 449 fJ (388 fJ before), because the small-input time and the VDD_AO
energy depend on the cross pfets, which the equations then left out (schematic, flow decks).

Fix: the balance-point time constant takes the cross pfets' strength, the energy takes the
set-reset latch's contention while the pfet restores the losing node, and every solve stays
within a trust region of 1.25 around the sizes its deck factors were taken at.
