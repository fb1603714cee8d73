* stand-in sense path with a known trip: 3.7 mV, plus 2.5 mV per code unit on TP, less half a gate
* shift on xcnp and all of one on xinp. X and Y fall together from VDD after 0.3 ns, apart by
* twenty times the input beyond the trip.
vbl bl_source 0 1.8
vblb blb_source 0 1.8
rbl bl_source INP 2k
rblb blb_source INN 2k
cinp INP 0 10f
cinn INN 0 10f
vshift_xinp inps INP 0
vshift_xcnp cns 0 0
vts ts 0 0
vtm0 tm0 0 0
vtm1 tm1 0 0
vtm2 tm2 0 0
vtm3 tm3 0 0
vcal cal 0 0
bc c 0 v = 1.8 * max(0, 1 - max(0, time - 0.3n) / 1n)
bcode code 0 v = (v(tm0) + 2 * v(tm1) + 4 * v(tm2) + 8 * v(tm3)) / 1.8 * (v(ts) > 0.9 ? -1 : 1)
bd d 0 v = 20 * (v(inps) - v(INN) - 3.7m - 2.5m * v(code) + 0.5 * v(cns))
bx X 0 v = v(c) + v(d) / 2
by Y 0 v = v(c) - v(d) / 2
