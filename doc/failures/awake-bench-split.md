# The awake bench read within the trim range

The awake bench (`benches/awake.sp`) first drove every selected bitline pair 50 mV apart and set
code +15 on the even columns and -15 on the odd ones, each against its data. At ff, 105 C, VDD
1.62 V and VDD_AO 1.98 V, code +15 moves the trip of a nominal column by 55 mV (schematic, trip
search at codes 0 and +-15 on one column), so both reads of column 0 sat 5 mV on the wrong side of
the trip. Whether DOUT ended high then hung on the time step: with a 0.1 ns step the second read
came out 1 and the bench passed; with a 0.01 ns step, and once the latch was held off until SAE
had been seen low after a wake, both reads came out 0 and the bench failed "DOUT of column 0 is
not high".

Fix: the pairs are driven 200 mV apart, beyond the whole trim range, so every read is decided by
its data at any code. The leakage figure is read 300 ns after the last read and does not depend on
the split; the codes still put every trim driver in both states.
