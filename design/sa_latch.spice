* sa_latch: StrongARM latch with current-limited tail and a set-reset output latch on VDD_AO
.subckt sa_latch VDDV VDD_AO VSS PD SAE INP INN TP TQ DOUT

* SAE buffer, held off after a wake until SAE has been seen low
xsb1n saeb SAE sbm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NAND, twice the inverter's nfet
xsbrn sbm run VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xsb1n
xsb1p saeb SAE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced edges
xsbrp saeb run VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds saei low while run is low
xsb2n saei saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ ends the read, the reset is not timed
xsb2p saei saeb VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ sets the rise of saei, which opens the tail before the reset pfets let go

* SAE low, at VDDV level once the column is awake
xsln sl SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, not timed
xslp sl SAE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* run latch on VDD_AO, cleared by PD and set by the first SAE low after a wake
xrset run_b sl rsm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ with xrsen, overpowers xrbp with sl at 1.62 V and VDD_AO at 1.98 V
xrsen rsm pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cuts the set while PD clears, as VDDV decays slowly after power-down
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, not timed
xpdbp pdb PD VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=0.3 against leakage
xrclr run PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ overpowers xrap
xran run run_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold only
xrap run run_b VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, l=0.3 against leakage
xrbn run_b run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold only
xrbp run_b run VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, l=0.3 against leakage

* tail and input pair
xtail tail saei VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ l=0.35 limits the current, so the pair integrates at a low overdrive
xinp TP INP tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ area sets 4.4 mV of pair offset sigma by the kit law
xinn TQ INN tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ matched to xinp

* cross-coupled pair
xcnp X Y TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ its threshold error reaches the input at about half gain, so area keeps it near the pair's
xcnn Y X TQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ matched to xcnp
xcpp X Y VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ off until X and Y have split, so its mismatch barely reaches the input
xcpn Y X VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ matched to xcpp

* reset
xrx X saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, X is back within 0.2 ns of the 2.8 ns reset
xry Y saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xrx
xrp TP saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears TP so no decision history is left and the trim weights start inverted
xrq TQ saei VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xrp

* output detectors, the same load on X and Y whatever the last decision
xixn xd X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load on X
xixp xd X VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trips a little below VDDV/2, a wider pfet would trip earlier but load X more
xiyn yd Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xixn
xiyp yd Y VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ mirror of xixp

* set-reset latch on VDD_AO
* Only nfet gates see the VDDV-level xd and yd, so no pfet on VDD_AO is left half on when
* VDD_AO is above VDDV. PD clears the latch, which holds DOUT low in power-down and at a wake.
xsetn a xd VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ overpowers xlap with VDDV at 1.62 V and VDD_AO at 1.98 V
xrstn b yd VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror of xsetn
xpdn b PD VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as wide as xsetn and xrstn, so the three share one diffusion
xlan a b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold only
xlap a b VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ lifts a on a reset, so it sets the falling DOUT edge against the set's contention
xlbn b a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold only
xlbp b a VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ mirror of xlap

* DOUT driver on VDD_AO
xdn DOUT a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ falling DOUT into 13 fF of port and wire
xdp DOUT a VDD_AO VDD_AO sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ rising DOUT, as xdn

.ends sa_latch
