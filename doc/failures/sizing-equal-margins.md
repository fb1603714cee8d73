# Raising the worst margin traded the offset away

Where no sizes met every budget, the flow first raised the smallest margin of all budgets
alike. In six iterations it shrank the input pair from 6/0.3 to 2.19/0.15 um, and the
untrimmed offset of the model with the decks' weights rose from 8.05 to 16.0 mV, while
the energy, the decision time and the drift stayed missed (schematic, flow decks).

Fix: where nothing is feasible, the flow now minimises the sum of the squared misses with every
budget that the decks meet held, so a met budget is never given up for a missed one.
