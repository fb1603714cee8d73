* column: one sense-amplifier column, four bitline pairs into one data bit
.subckt column VDD VDD_AO VSS PD PRE_B SAE SEL0 SEL1 SEL2 SEL3
+ BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CAL TS TM0 TM1 TM2 TM3 DOUT
xgate VDD VDD_AO VDDV VSS PD PDH PDBH power_gate
xpre VDD VSS PRE_B PDH PDBH BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 precharge_eq
xmux VDD VDDV VSS SEL0 SEL1 SEL2 SEL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL SLB column_mux
xsa VDDV VDD_AO VSS PD SAE SL SLB TP TQ DOUT sa_latch
xtrim VDD_AO VSS TS TM0 TM1 TM2 TM3 CAL TP TQ trim_array

* wire estimates, mux to latch and the VDDV strap
cwsl SL VSS 2.0f
cwslb SLB VSS 2.0f
cwv VDDV VSS 5.0f
.ends column
