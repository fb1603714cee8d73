* comparator_column: stand-in for the column in tests of the benches' searches
* A comparator of known trip, sampled on the rising SAE and held, with the column's ports.
* DOUT = 1 when V(SL) - V(SLB) > trip, where SL and SLB are the selected pair and
* trip = stub_trip + stub_step * (code + CAL / 2). stub_stuck = 1 holds DOUT low, 2 holds it high.
.param stub_trip=0 stub_step=3m stub_stuck=0 stub_delay=300p

.subckt column VDD VDD_AO VSS PD PRE_B SAE SEL0 SEL1 SEL2 SEL3
+ BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CAL TS TM0 TM1 TM2 TM3 DOUT

* selected pair and trial code
bsl sl VSS v=(v(BL0)*u(v(SEL0)-v(VDD)/2) + v(BL1)*u(v(SEL1)-v(VDD)/2) + v(BL2)*u(v(SEL2)-v(VDD)/2) + v(BL3)*u(v(SEL3)-v(VDD)/2))
bslb slb VSS v=(v(BLB0)*u(v(SEL0)-v(VDD)/2) + v(BLB1)*u(v(SEL1)-v(VDD)/2) + v(BLB2)*u(v(SEL2)-v(VDD)/2) + v(BLB3)*u(v(SEL3)-v(VDD)/2))
bcode code VSS v=(1 - 2*u(v(TS)-v(VDD_AO)/2)) * (u(v(TM0)-v(VDD_AO)/2) + 2*u(v(TM1)-v(VDD_AO)/2) + 4*u(v(TM2)-v(VDD_AO)/2) + 8*u(v(TM3)-v(VDD_AO)/2))
bdecide decide VSS v=u(v(sl) - v(slb) - stub_trip - stub_step*(v(code) + 0.5*u(v(CAL)-v(VDD_AO)/2)))

* sampled on the rising SAE
abridge [decide SAE] [d_decide d_sae] stub_in
.model stub_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
aflop d_decide d_sae d_zero d_zero d_q d_qb stub_flop
.model stub_flop d_dff clk_delay={stub_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
azero d_zero stub_zero
.model stub_zero d_pulldown
aout [d_q] [q] stub_out
.model stub_out dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bdout DOUT VSS v=v(VDD_AO) * (stub_stuck == 2 ? 1 : (stub_stuck == 1 ? 0 : v(q)))
.ends column
