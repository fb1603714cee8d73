* precharge_eq: bitline precharge, equalizers and power-down keepers of four pairs
.subckt precharge_eq VDD VSS PRE_B PDH PDBH BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3

* All of it runs from ungated VDD, so that the keepers never reach VDDV through a bitline pfet.

* pre_en = not (PRE_B or PDH)
xnp1 nor_mid PDH VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static gate, wide so that xnp2 sets the edge, l=0.3 for power-down leakage
xnp2 pre_en PRE_B nor_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starts the precharge, PRE_B sees under 2 fF
xnn1 pre_en PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ends the precharge
xnn2 pre_en PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static

* shared gate of the twelve bitline pfets
xgn pre_gate pre_en VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ opens the precharge, 16 fF of gate in 0.1 ns at ss
xgp pre_gate pre_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ closes the precharge as the word line opens, drain kept small

* pair 0
xpl0 BL0 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the restore is the develop split and the kickback that the latch returns at its reset
xpr0 BLB0 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xpl0
xeq0 BL0 pre_gate BLB0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ settles the pair to under 0.1 mV of split within the precharge

* pair 1
xpl1 BL1 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as pair 0
xpr1 BLB1 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as pair 0
xeq1 BL1 pre_gate BLB1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as pair 0

* pair 2
xpl2 BL2 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as pair 0
xpr2 BLB2 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as pair 0
xeq2 BL2 pre_gate BLB2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as pair 0

* pair 3
xpl3 BL3 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as pair 0
xpr3 BLB3 pre_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as pair 0
xeq3 BL3 pre_gate BLB3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as pair 0

* keepers, on only in power-down
xkl0 BL0 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds 100 nA of array leakage within a few mV
xkr0 BLB0 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0
xkl1 BL1 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0
xkr1 BLB1 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0
xkl2 BL2 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0
xkr2 BLB2 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0
xkl3 BL3 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0
xkr3 BLB3 PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkl0

* wire estimates
cwen pre_en VSS 0.5f
cwgate pre_gate VSS 2f
.ends precharge_eq
