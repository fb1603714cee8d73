* comparator_in_column: the comparator stand-in inside a column's precharge, header and output
* Expects the stand-in's subcircuit renamed to comparator. header_tau is the RC of the header
* into VDDV. slow_code puts DOUT behind 10 kohm and 20 fF at one code, and slow_edge does so only
* for a rising (1) or a falling (2) DOUT. heavy_code draws heavy_current more from VDD at one
* code, and sae_load is a resistor from SAE to VSS. header_leak lets the header conduct in
* power-down, wake_glitch pulses DOUT high while VDDV is low, and unready_swaps inverts a read
* taken with VDDV between 0.3 and 0.9 VDD.
.param header_tau=0.2n header_leak=0 wake_glitch=0 unready_swaps=0
.param slow_code=99 slow_edge=0 heavy_code=99 heavy_current=0 vdd_current=0 ao_current=0 sae_load=1e12

.subckt column VDD VDD_AO VSS PD PRE_B SAE SEL0 SEL1 SEL2 SEL3
+ BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CAL TS TM0 TM1 TM2 TM3 DOUT

* precharge while PRE_B is low
spre0 VDD BL0 VDD PRE_B precharge
spre1 VDD BL1 VDD PRE_B precharge
spre2 VDD BL2 VDD PRE_B precharge
spre3 VDD BL3 VDD PRE_B precharge
sprb0 VDD BLB0 VDD PRE_B precharge
sprb1 VDD BLB1 VDD PRE_B precharge
sprb2 VDD BLB2 VDD PRE_B precharge
sprb3 VDD BLB3 VDD PRE_B precharge
.model precharge sw vt=0.9 vh=0.05 ron=2k roff=1e12

* header into 100 fF, on while PD is low
sheader VDD top VDD_AO PD header
rleak VDD top {header_leak ? 1k : 1e12}
rheader top vddv {header_tau / 100f}
cvddv vddv VSS 100f
.model header sw vt=0.9 vh=0.05 ron=1 roff=1e12

* SAE reaches the comparator only while PD is low, and its inputs only with VDDV up. Below
* that BL reads 0, or with unready_swaps BL and BLB swap while VDDV is past 0.3 VDD.
bawake awake VSS v=1 - u(v(PD) - v(VDD_AO) / 2)
bsae sae_in VSS v=v(SAE) * v(awake)
bready ready VSS v=u(v(vddv) - 0.9 * v(VDD))
bpartial partial VSS v=unready_swaps * u(v(vddv) - 0.3 * v(VDD)) * (1 - v(ready))
bbl0 in0 VSS v=v(ready) * v(BL0) + v(partial) * v(BLB0)
bbl1 in1 VSS v=v(ready) * v(BL1) + v(partial) * v(BLB1)
bbl2 in2 VSS v=v(ready) * v(BL2) + v(partial) * v(BLB2)
bbl3 in3 VSS v=v(ready) * v(BL3) + v(partial) * v(BLB3)
bblb0 inb0 VSS v=v(BLB0) + v(partial) * (v(BL0) - v(BLB0))
bblb1 inb1 VSS v=v(BLB1) + v(partial) * (v(BL1) - v(BLB1))
bblb2 inb2 VSS v=v(BLB2) + v(partial) * (v(BL2) - v(BLB2))
bblb3 inb3 VSS v=v(BLB3) + v(partial) * (v(BL3) - v(BLB3))
xcomparator VDD VDD_AO VSS PD PRE_B sae_in SEL0 SEL1 SEL2 SEL3
+ in0 in1 in2 in3 inb0 inb1 inb2 inb3 CAL TS TM0 TM1 TM2 TM3 raw comparator

* DOUT low in power-down, or pulsed while VDDV is below half with wake_glitch
bout out VSS v=v(VDD_AO) * v(awake) * max(v(raw) / v(VDD_AO), wake_glitch * (1 - u(v(vddv) - 0.5 * v(VDD))))

* slow output at one code or on one edge
bcode code VSS v=(1 - 2 * u(v(TS) - v(VDD_AO) / 2)) * (u(v(TM0) - v(VDD_AO) / 2) + 2 * u(v(TM1) - v(VDD_AO) / 2)
+ + 4 * u(v(TM2) - v(VDD_AO) / 2) + 8 * u(v(TM3) - v(VDD_AO) / 2))
bslow bypass VSS v=1 - max(u(0.5 - abs(v(code) - slow_code)),
+ max({slow_edge == 1 ? 1 : 0} * u(v(out) - v(VDD_AO) / 2), {slow_edge == 2 ? 1 : 0} * u(v(VDD_AO) / 2 - v(out))))
rslow out DOUT 10k
sbypass out DOUT bypass VSS fast
cslow DOUT VSS 20f
.model fast sw vt=0.5 vh=0.1 ron=1 roff=1e12

* supply and input loads
rsae SAE VSS {sae_load}
bload VDD VSS i=vdd_current + heavy_current * u(0.5 - abs(v(code) - heavy_code))
bload_ao VDD_AO VSS i=ao_current
.ends column
