* sa_latch: StrongARM latch with current-limited tail, set-reset output and isolated DOUT driver
.subckt sa_latch VDDV VDD_AO VSS PD SAE INP INN TP TQ DOUT

* SAE buffer
xsb1n saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sees only the port wire
xsb1p saeb SAE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
xsb2n saei saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the tail and the four reset gates
xsb2p saei saeb VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast fall so reset releases before the tail opens

* tail and input pair
xtail tail saei VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ l=0.35 limits the current, so the pair integrates at a low overdrive
xinp TP INP tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ area sets 4.4 mV of pair offset sigma by the kit law
xinn TQ INN tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ matched to xinp

* cross-coupled pair
xcnp X Y TP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration gm, offset divided by the pair's gain
xcnn Y X TQ VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcnp
xcpp X Y VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ l=0.2 for matching, referred through the pair's gain
xcpn Y X VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ matched to xcpp

* reset
xrx X saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores X well within the reset phase
xry Y saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xrx
xrp TP saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears TP so no decision history is left and the units start inverted
xrq TQ saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xrp

* output detectors, the same load on X and Y whatever the last decision
xixn xd X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load on X
xixp xd X VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ strong pfet trips early on a falling X
xiyn yd Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xixn
xiyp yd Y VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ mirror of xixp

* NOR set-reset latch, xd high sets q
xq1n qb xd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls qb down fast on a set
xq2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold only
xq1p qa xd VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pfets, hold only
xq2p qb q qa VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ series pfets, hold only
xb1n q yd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of xq1n
xb2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xq2n
xb1p qc yd VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ mirror of xq1p
xb2p q qb qc VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ mirror of xq2p

* DOUT driver on the always-on supply, NOR of PD, qb and yd
* PD holds DOUT low once VDDV is gone, and yd lets a falling DOUT skip the latch.
xdn1 DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds DOUT low through reset
xdn2 DOUT yd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls DOUT low one stage after Y falls
xdn3 DOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp, power-down entry is not timed
xdp1 dm1 PD VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.450 as=1.450 pd=10.58 ps=10.58 $ cuts the stack in power-down, l=0.3 leaks little with VDD_AO across it
xdp2 dm2 qb dm1 VDD_AO sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 13 fF of port and wire
xdp3 DOUT yd dm2 VDD_AO sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xdp2
xdd1 VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dummy gate, gives q the driver's load on qb
xdd2 VDD_AO q VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ dummy gate, as xdd1
xdd3 VSS xd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dummy gate, gives xd the driver's load on yd
xdd4 VDD_AO xd VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ dummy gate, as xdd3

* wire estimates
cwx X VSS 1.0f
cwy Y VSS 1.0f
cwp TP VSS 1.0f
cwq TQ VSS 1.0f
cwt tail VSS 1.0f
cws saei VSS 2.0f
cwd DOUT VSS 2.0f
.ends sa_latch
