# Falling DOUT waited for the latch's series pfets

With DOUT taken as the inverse of qb, a falling DOUT waited for q to fall and then for qb to rise
through the NOR latch's two series pfets. At ss, 1.62 V, 105 C that path cost about 360 ps from
the Y crossing to DOUT.

Fix: yd, which rises one stage after Y falls, also pulls DOUT low through its own nfet in the
output NOR. A falling DOUT now takes two stages after Y. A dummy gate load on xd matches the one
that the output stage puts on yd.
