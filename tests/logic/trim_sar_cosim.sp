trim_sar through d_cosim with behavioural columns: calibration, then stop, alter and resume, then the serial chain

.param vdd=1.8
.param vdd_ao=1.8
.include $ROOT/rtl/trim_sar_cosim.spice

* Column stand-in, with trip in mV at code 0, step in mV per code and split in volts. The
* code and CAL reach the decision decode seconds late, and DOUT follows SAE by resolve seconds.
.param resolve=1.2n decode=10p
.subckt column_model SPLIT SAE PD CAL TS TM0 TM1 TM2 TM3 DOUT trip=0 step=3
aport [TS TM0 TM1 TM2 TM3 CAL] [d_ts d_tm0 d_tm1 d_tm2 d_tm3 d_cal] column_decode
.model column_decode adc_bridge in_low={vdd_ao/2} in_high={vdd_ao/2} rise_delay={decode} fall_delay={decode}
adecoded [d_ts d_tm0 d_tm1 d_tm2 d_tm3 d_cal] [sign bit0 bit1 bit2 bit3 half] column_decoded
.model column_decoded dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
bcode code 0 v = (1 - 2*v(sign)) * (v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3))
bdecide decide 0 v = {vdd_ao} * u(1000*v(SPLIT) - {trip} - v(code)*{step} - v(half)*{step/2})
aread [decide SAE PD] [d_decide d_sae d_pd] column_read
.model column_read adc_bridge in_low={vdd_ao/2} in_high={vdd_ao/2} rise_delay=10p fall_delay=10p
alatch d_decide d_sae null null d_latch null column_latch
.model column_latch d_dff clk_delay={resolve} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
aisolate [d_latch ~d_pd] d_out column_isolate
.model column_isolate d_and rise_delay=10p fall_delay=10p
adrive [d_out] [DOUT] column_drive
.model column_drive dac_bridge out_low=0 out_high={vdd_ao} out_undef={vdd_ao/2} t_rise=50p t_fall=50p
.ends

vao vdd_ao 0 {vdd_ao}
vclk clk 0 pulse(0 {vdd_ao} 0 50p 50p 2.45n 5n)
vsae sae 0 pulse(0 {vdd} 2.6n 50p 50p 2.15n 5n)
vrst rst_n 0 pwl(0 0 11n 0 11.05n {vdd_ao})
vpd pd 0 pwl(0 {vdd_ao} 21n {vdd_ao} 21.05n 0)
vcal cal_start 0 pwl(0 0 101n 0 101.05n {vdd_ao} 111n {vdd_ao} 111.05n 0
+ 391n 0 391.05n {vdd_ao} 401n {vdd_ao} 401.05n 0)
vsplit split 0 0

* TRIM_SHIFT and TRIM_DI registered at the 40 edges from 540 ns, so the codes move at the edges
* from 545 ns to 740 ns, loading codes -6, 11, -1, 0, 13, -14, 3 and -8
vshift trim_shift 0 pwl(0 0 536.5n 0 536.55n {vdd_ao} 736.5n {vdd_ao} 736.55n 0)
vdi trim_di 0 pwl(0 0 536.5n 0 536.55n {vdd_ao} 541.5n {vdd_ao} 541.55n 0 546.5n 0 546.55n {vdd_ao}
+ 556.5n {vdd_ao} 556.55n 0 566.5n 0 566.55n {vdd_ao} 571.5n {vdd_ao} 571.55n 0 576.5n 0 576.55n {vdd_ao}
+ 591.5n {vdd_ao} 591.55n 0 606.5n 0 606.55n {vdd_ao} 611.5n {vdd_ao} 611.55n 0 641.5n 0 641.55n {vdd_ao}
+ 651.5n {vdd_ao} 651.55n 0 656.5n 0 656.55n {vdd_ao} 681.5n {vdd_ao} 681.55n 0 701.5n 0 701.55n {vdd_ao}
+ 721.5n {vdd_ao} 721.55n 0)

xlogic clk rst_n cal_start pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ trim_shift trim_di cal cal_done ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15
+ tm16 tm17 tm18 tm19 tm20 tm21 tm22 tm23 tm24 tm25 tm26 tm27 tm28 tm29 tm30 tm31
+ trim_do vdd_ao 0 trim_sar_cosim

* expected codes 7, -4, 0, 15, -15, -3, 1 and -10
xcolumn0 split sae pd cal ts0 tm0 tm1 tm2 tm3 dout0 column_model trip=-21.7 step=3.0
xcolumn1 split sae pd cal ts1 tm4 tm5 tm6 tm7 dout1 column_model trip=13.9 step=3.4
xcolumn2 split sae pd cal ts2 tm8 tm9 tm10 tm11 dout2 column_model trip=0.4 step=2.6
xcolumn3 split sae pd cal ts3 tm12 tm13 tm14 tm15 dout3 column_model trip=-52.0 step=3.0
xcolumn4 split sae pd cal ts4 tm16 tm17 tm18 tm19 dout4 column_model trip=46.0 step=3.0
xcolumn5 split sae pd cal ts5 tm20 tm21 tm22 tm23 dout5 column_model trip=7.6 step=2.6
xcolumn6 split sae pd cal ts6 tm24 tm25 tm26 tm27 dout6 column_model trip=-2.9 step=3.4
xcolumn7 split sae pd cal ts7 tm28 tm29 tm30 tm31 dout7 column_model trip=29.8 step=3.0

* loads as the trim drivers and logic inputs present them
ccal cal 0 5f
cdone cal_done 0 5f
cdo trim_do 0 5f

.control
set num_threads=1
stop when time=300n
stop when time=380n
stop when time=535n
tran 20p 770n

* first calibration, read at the first stop
let last = length(time) - 1
let code = vector(8)
let code[0] = v(xcolumn0.code)[last]
let code[1] = v(xcolumn1.code)[last]
let code[2] = v(xcolumn2.code)[last]
let code[3] = v(xcolumn3.code)[last]
let code[4] = v(xcolumn4.code)[last]
let code[5] = v(xcolumn5.code)[last]
let code[6] = v(xcolumn6.code)[last]
let code[7] = v(xcolumn7.code)[last]
compose want values 7 (-4) 0 15 (-15) (-3) 1 (-10)
let codes_wrong = 8 * mean(abs(code - want) gt 0.5)
let cal_done_first = v(cal_done)[last] / v(vdd_ao)[last]
let out_high_v = v(cal_done)[last]
echo "codes: $&code"
print codes_wrong cal_done_first out_high_v

* CAL from edge 110 ns for 20 cycles and CAL_DONE 22 cycles after its rise, both about 1.27 ns late through the bridges
meas tran cal_rise when v(cal)={vdd_ao/2} rise=1
meas tran cal_fall when v(cal)={vdd_ao/2} fall=1
meas tran cal_done_rise when v(cal_done)={vdd_ao/2} rise=1
let cal_rise_ns = cal_rise * 1e9
let cal_cycles = (cal_fall - cal_rise) / 5n
let done_cycles = (cal_done_rise - cal_rise) / 5n
print cal_rise_ns cal_cycles done_cycles

* a 20 mV split, which every column must read as 1 with its code
alter vsplit dc=0.02
resume
let last = length(time) - 1
let ones = 0
let ones = ones + v(dout0)[last] + v(dout1)[last] + v(dout2)[last] + v(dout3)[last]
let ones = ones + v(dout4)[last] + v(dout5)[last] + v(dout6)[last] + v(dout7)[last]
let reads_high = ones / v(vdd_ao)[last]
print reads_high

* second calibration at the 20 mV split, where each code moves to round((20 - trip) / step)
resume
let last = length(time) - 1
let code[0] = v(xcolumn0.code)[last]
let code[1] = v(xcolumn1.code)[last]
let code[2] = v(xcolumn2.code)[last]
let code[3] = v(xcolumn3.code)[last]
let code[4] = v(xcolumn4.code)[last]
let code[5] = v(xcolumn5.code)[last]
let code[6] = v(xcolumn6.code)[last]
let code[7] = v(xcolumn7.code)[last]
compose want values 14 2 8 15 (-9) 5 7 (-3)
let codes_wrong_second = 8 * mean(abs(code - want) gt 0.5)
let cal_done_second = v(cal_done)[last] / v(vdd_ao)[last]
echo "codes: $&code"
print codes_wrong_second cal_done_second

* Shift out and in. Bit k stands on TRIM_DO before the edge at 545 + 5k ns that moves it out,
* and is read 1 ns ahead of it. The second calibration's codes leave column 0 first, sign and then
* magnitude from the MSB, and the loaded codes must stand with CAL_DONE high again.
resume
let last = length(time) - 1
let level = v(vdd_ao)[last]
let bits = vector(40)
let k = 0
let unread = 0
while k < 40
  let at = 544e-9 + k * 5e-9
  let bit = -1
  meas tran bit find v(trim_do) at=$&at
  if bit = -1
    let unread = unread + 1
  end
  let bits[k] = bit gt level / 2
  let k = k + 1
end
compose want_bits values 0 1 1 1 0 0 0 0 1 0 0 1 0 0 0 0 1 1 1 1 1 1 0 0 1 0 0 1 0 1 0 0 1 1 1 1 0 0 1 1
let shift_bits_wrong = 40 * mean(abs(bits - want_bits) gt 0.5) + unread
let code[0] = v(xcolumn0.code)[last]
let code[1] = v(xcolumn1.code)[last]
let code[2] = v(xcolumn2.code)[last]
let code[3] = v(xcolumn3.code)[last]
let code[4] = v(xcolumn4.code)[last]
let code[5] = v(xcolumn5.code)[last]
let code[6] = v(xcolumn6.code)[last]
let code[7] = v(xcolumn7.code)[last]
compose want values (-6) 11 (-1) 0 13 (-14) 3 (-8)
let codes_wrong_load = 8 * mean(abs(code - want) gt 0.5)
let done_in_shift = -1
meas tran done_in_shift find v(cal_done) at=640n
let cal_done_in_shift = done_in_shift / level
* CAL_DONE low after the edge at 540 ns that registers TRIM_SHIFT, before the codes move at 545 ns
let done_registered = -1
meas tran done_registered find v(cal_done) at=543n
let cal_done_at_register = done_registered / level
let cal_done_loaded = v(cal_done)[last] / level
echo "bits: $&bits"
echo "codes: $&code"
print shift_bits_wrong codes_wrong_load cal_done_at_register cal_done_in_shift cal_done_loaded
.endc
.end
