# Always-on pfets at 0.15 um leaked a microampere

The first set-reset latch and DOUT driver on VDD_AO used 0.15 um pfets. With VDD at 1.62 V, VDD_AO
at 1.98 V and ff at 105 C, the eight columns drew 964 nA from VDD_AO while awake and idle
(`benches/awake.sp`, schematic), and about as much in power-down, because the pfet that is off
(xdp while DOUT is low, and one of xlap and xlbp) has the whole supply across it and the 0.15 um bin
leaks about 116 nA/um there.

Fix: xlap, xlbp and xdp are drawn at 0.18 um, which leaks about 30 times less per um for about 15 %
less drive. The awake always-on current fell to 52 nA and the power-down figure to 46 and 67 nA at
VDD_AO of 1.62 and 1.98 V (leakage bench), same conditions.
