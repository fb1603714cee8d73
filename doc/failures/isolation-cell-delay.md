# Kit isolation cell was too slow for the DOUT port

The first column drove the DOUT port through the kit's input-isolation cell
(sky130_fd_sc_hd__lpflow_inputiso0p_1) on VDD_AO, so that DOUT is held low in power-down. In the
resolve bench at ss, 1.62 V, -40 C the cell added about 190 ps, and the worst delay reached
1.10 ns against the specification's 1.2 ns before any extraction. The cell also brings
pfet_01v8_hvt devices into the column, where the specification allows nfet_01v8, pfet_01v8 and
cap_mim_m3_1 only.

Fix: the DOUT driver of sa_latch is itself the isolation. It is a NOR of PD, qb and yd on
VDD_AO, so PD holds DOUT low once VDDV has gone, and its devices are ordinary 01v8 ones. The
worst resolve delay at ss fell to 0.99 ns (resolve bench, ss, schematic).
