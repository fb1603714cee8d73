# Input pair mismatch

The input pair xinp/xinn (6.0 um by 0.3 um) was simulated in 30 mismatch samples of the kit at tt, 25 C (`make pair-mismatch`, benches/pair_mismatch.py, schematic). The threshold difference at 10 uA each has a sigma of 4.43 mV. The sizing flow's mismatch law (the kit's expression with its geometry factors) predicts 4.42 mV for the pair, so the run is +0.4 % off, within the 15 % that the sizer is held to.
