# A late DOUT was counted with the answer of a fire on an unsettled code

trim_sar ignored one fire after each change of the trial code and counted the next. Near its trip
a latch resolves slowly: 1.53 ns from SAE to DOUT at 0.1 mV at ss, 1.62 V, 105 C (schematic,
`make small-input`), while the flow's SDC signs off DOUT only to 1.32 ns after SAE. A DOUT that
missed its edge left the register holding the ignored fire, whose code may still have been
decoding. With DOUT valid just after that edge, the logic testbench reported 256 failures at
VOTES = 1, and the co-simulation with columns that see the code 1.5 ns late and answer 2.60 ns
after SAE gave 6 and 7 wrong codes of 8 (tt, behavioural columns).

Cause: the schedule left no room for a DOUT later than one edge after its SAE.

Fix: a second ignored fire (IGNORED_FIRES = 2). A DOUT that misses its edge now leaves the answer
of a fire on the same, settled code, and both cases above give every code right. A calibration
takes 23 cycles from the registered request to CAL_DONE at VOTES = 1, instead of 18.
