* trim_sar in ngspice, as the Icarus image from make logic run through d_cosim

.subckt trim_sar_cosim CLK RST_N CAL_START PD DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ TRIM_SHIFT TRIM_DI CAL CAL_DONE TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7
+ TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 TM8 TM9 TM10 TM11 TM12 TM13 TM14 TM15
+ TM16 TM17 TM18 TM19 TM20 TM21 TM22 TM23 TM24 TM25 TM26 TM27 TM28 TM29 TM30 TM31
+ TRIM_DO VDD_AO VSS

* Inputs, one threshold at half the always-on supply so that no edge passes through X.
* CLK is delayed by the clock tree's latency to the DOUT registers and DOUT by its input buffer
* and the register's setup, both from the routed flow at the slow corner, so that the logic
* takes DOUT 0.18 ns after the CLK edge at the pin, as the registers do, and misses a later one.
aclk [%vd(CLK VSS)] [d_clk] trim_sar_clock
.model trim_sar_clock adc_bridge in_low={vdd_ao/2} in_high={vdd_ao/2} rise_delay=915p fall_delay=915p
adout [%vd(DOUT7 VSS) %vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS)
+ %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS) %vd(DOUT0 VSS)]
+ [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] trim_sar_dout
.model trim_sar_dout adc_bridge in_low={vdd_ao/2} in_high={vdd_ao/2} rise_delay=732p fall_delay=732p
ain [%vd(RST_N VSS) %vd(CAL_START VSS) %vd(PD VSS) %vd(TRIM_SHIFT VSS) %vd(TRIM_DI VSS)]
+ [d_rst_n d_cal_start d_pd d_trim_shift d_trim_di] trim_sar_in
.model trim_sar_in adc_bridge in_low={vdd_ao/2} in_high={vdd_ao/2} rise_delay=10p fall_delay=10p

* logic, in port order with every vector MSB first, outputs 0.3 ns after the registers' clock
alogic [d_clk d_rst_n d_cal_start d_pd d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_trim_shift d_trim_di]
+ [d_cal d_cal_done d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0
+ d_tm31 d_tm30 d_tm29 d_tm28 d_tm27 d_tm26 d_tm25 d_tm24 d_tm23 d_tm22 d_tm21 d_tm20 d_tm19 d_tm18 d_tm17 d_tm16
+ d_tm15 d_tm14 d_tm13 d_tm12 d_tm11 d_tm10 d_tm9 d_tm8 d_tm7 d_tm6 d_tm5 d_tm4 d_tm3 d_tm2 d_tm1 d_tm0 d_trim_do]
+ trim_sar_logic
.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar_cosim.vvp"] delay=300p

* outputs at the always-on level
aout [d_cal d_cal_done d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0
+ d_tm31 d_tm30 d_tm29 d_tm28 d_tm27 d_tm26 d_tm25 d_tm24 d_tm23 d_tm22 d_tm21 d_tm20 d_tm19 d_tm18 d_tm17 d_tm16
+ d_tm15 d_tm14 d_tm13 d_tm12 d_tm11 d_tm10 d_tm9 d_tm8 d_tm7 d_tm6 d_tm5 d_tm4 d_tm3 d_tm2 d_tm1 d_tm0 d_trim_do]
+ [%vd(CAL VSS) %vd(CAL_DONE VSS)
+ %vd(TS7 VSS) %vd(TS6 VSS) %vd(TS5 VSS) %vd(TS4 VSS) %vd(TS3 VSS) %vd(TS2 VSS) %vd(TS1 VSS) %vd(TS0 VSS)
+ %vd(TM31 VSS) %vd(TM30 VSS) %vd(TM29 VSS) %vd(TM28 VSS) %vd(TM27 VSS) %vd(TM26 VSS) %vd(TM25 VSS) %vd(TM24 VSS)
+ %vd(TM23 VSS) %vd(TM22 VSS) %vd(TM21 VSS) %vd(TM20 VSS) %vd(TM19 VSS) %vd(TM18 VSS) %vd(TM17 VSS) %vd(TM16 VSS)
+ %vd(TM15 VSS) %vd(TM14 VSS) %vd(TM13 VSS) %vd(TM12 VSS) %vd(TM11 VSS) %vd(TM10 VSS) %vd(TM9 VSS) %vd(TM8 VSS)
+ %vd(TM7 VSS) %vd(TM6 VSS) %vd(TM5 VSS) %vd(TM4 VSS) %vd(TM3 VSS) %vd(TM2 VSS) %vd(TM1 VSS) %vd(TM0 VSS)
+ %vd(TRIM_DO VSS)]
+ trim_sar_out
.model trim_sar_out dac_bridge out_low=0 out_high={vdd_ao} out_undef={vdd_ao/2} t_rise=50p t_fall=50p

.ends
