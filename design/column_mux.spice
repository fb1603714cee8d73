* column_mux: 4:1 transmission-gate mux of bitline pairs onto the latch inputs
.subckt column_mux VDD VDDV VSS SEL0 SEL1 SEL2 SEL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL SLB

* Every pfet well is on VDD. In power-down the bitlines stay at VDD while VDDV is empty, and a
* well on VDDV would be forward-biased from the bitlines and feed the gated supply.

* select inverters on VDDV
xin0 sel_b0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, selects settle early in precharge
xip0 sel_b0 SEL0 VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, deselect edge is not timed
xin1 sel_b1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xin0
xip1 sel_b1 SEL1 VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xip0
xin2 sel_b2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xin0
xip2 sel_b2 SEL2 VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xip0
xin3 sel_b3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xin0
xip3 sel_b3 SEL3 VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xip0

* pair 0
xnl0 BL0 SEL0 SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, nearly off at a common mode near VDD
xpl0 BL0 sel_b0 SL VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ carries the split and the pair's kickback, SL lags BL by under 50 ps at ss, -40 C
xnr0 BLB0 SEL0 SLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpr0 BLB0 sel_b0 SLB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0

* pair 1
xnl1 BL1 SEL1 SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpl1 BL1 sel_b1 SL VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0
xnr1 BLB1 SEL1 SLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpr1 BLB1 sel_b1 SLB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0

* pair 2
xnl2 BL2 SEL2 SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpl2 BL2 sel_b2 SL VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0
xnr2 BLB2 SEL2 SLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpr2 BLB2 sel_b2 SLB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0

* pair 3
xnl3 BL3 SEL3 SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpl3 BL3 sel_b3 SL VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0
xnr3 BLB3 SEL3 SLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnl0
xpr3 BLB3 sel_b3 SLB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xpl0

* wire estimates
cwsl SL VSS 2f
cwslb SLB VSS 2f
cwsb0 sel_b0 VSS 1f
cwsb1 sel_b1 VSS 1f
cwsb2 sel_b2 VSS 1f
cwsb3 sel_b3 VSS 1f
.ends column_mux
