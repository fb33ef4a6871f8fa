Ladrem whole conversion, transistors with the controller in d_cosim

.include ../spice/ladrem_core.spice
.include ../spice/ladrem_analog.spice

* TIMING
* start is raised once calibration has ended at every corner and at the crossings (the slowest
* pair, ff with res and cap high at 120 C, ends near 145 us); the conversion then runs for SETTLE
* (15 us) plus the ramp, and the macro idles to the end of the run.
.param vdd=1.8
.param t_start=180u

* SUPPLIES
* The macro and the kit buffers that drive it sit on separate sources at the same level,
* so that the supply figures are the macro's alone.
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* CLOCK, RESET AND START
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vstart start 0 pwl(0 0 {t_start} 0 {t_start+1n} {vdd} {t_start+50n} {vdd} {t_start+51n} 0)

* CONFIGURATION WRITES
* TRIM_GAIN (address 0) and TRIM_OFFSET (address 1) are written from gain_word and offset_word,
* signed 16-bit integers, soon after reset and long before the first calibration ends. Each bit
* is taken from the word's unsigned form. cfg_write stays high for one and a half clock cycles,
* so it spans one or two edges whatever the clock's phase, and a second write of the same word
* changes nothing. With both words 0 the writes leave the reset values in place.
.param gain_word=0
.param offset_word=0
.param gain_u={gain_word < 0 ? gain_word + 65536 : gain_word}
.param offset_u={offset_word < 0 ? offset_word + 65536 : offset_word}
.func bit(word, weight) {floor(word / weight) - 2 * floor(word / (2 * weight))}
.param g15={bit(gain_u, 32768)} o15={bit(offset_u, 32768)}
+ g14={bit(gain_u, 16384)} o14={bit(offset_u, 16384)} g13={bit(gain_u, 8192)} o13={bit(offset_u, 8192)}
+ g12={bit(gain_u, 4096)} o12={bit(offset_u, 4096)} g11={bit(gain_u, 2048)} o11={bit(offset_u, 2048)}
+ g10={bit(gain_u, 1024)} o10={bit(offset_u, 1024)} g9={bit(gain_u, 512)} o9={bit(offset_u, 512)}
+ g8={bit(gain_u, 256)} o8={bit(offset_u, 256)} g7={bit(gain_u, 128)} o7={bit(offset_u, 128)}
+ g6={bit(gain_u, 64)} o6={bit(offset_u, 64)} g5={bit(gain_u, 32)} o5={bit(offset_u, 32)}
+ g4={bit(gain_u, 16)} o4={bit(offset_u, 16)} g3={bit(gain_u, 8)} o3={bit(offset_u, 8)}
+ g2={bit(gain_u, 4)} o2={bit(offset_u, 4)} g1={bit(gain_u, 2)} o1={bit(offset_u, 2)}
+ g0={bit(gain_u, 1)} o0={bit(offset_u, 1)}
vcal calibrate 0 0
vcfgw cfg_write 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.175u {vdd} 1.176u 0 1.6u 0 1.601u {vdd} 1.675u {vdd} 1.676u 0)
vaddr2 addr2 0 0
vaddr1 addr1 0 0
vaddr0 addr0 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.8u {vdd} 1.801u 0)
vdata15 data15 0 pwl(0 0 1u 0 1.001u {vdd*g15} 1.3u {vdd*g15} 1.301u 0 1.5u 0 1.501u {vdd*o15} 1.8u {vdd*o15} 1.801u 0)
vdata14 data14 0 pwl(0 0 1u 0 1.001u {vdd*g14} 1.3u {vdd*g14} 1.301u 0 1.5u 0 1.501u {vdd*o14} 1.8u {vdd*o14} 1.801u 0)
vdata13 data13 0 pwl(0 0 1u 0 1.001u {vdd*g13} 1.3u {vdd*g13} 1.301u 0 1.5u 0 1.501u {vdd*o13} 1.8u {vdd*o13} 1.801u 0)
vdata12 data12 0 pwl(0 0 1u 0 1.001u {vdd*g12} 1.3u {vdd*g12} 1.301u 0 1.5u 0 1.501u {vdd*o12} 1.8u {vdd*o12} 1.801u 0)
vdata11 data11 0 pwl(0 0 1u 0 1.001u {vdd*g11} 1.3u {vdd*g11} 1.301u 0 1.5u 0 1.501u {vdd*o11} 1.8u {vdd*o11} 1.801u 0)
vdata10 data10 0 pwl(0 0 1u 0 1.001u {vdd*g10} 1.3u {vdd*g10} 1.301u 0 1.5u 0 1.501u {vdd*o10} 1.8u {vdd*o10} 1.801u 0)
vdata9 data9 0 pwl(0 0 1u 0 1.001u {vdd*g9} 1.3u {vdd*g9} 1.301u 0 1.5u 0 1.501u {vdd*o9} 1.8u {vdd*o9} 1.801u 0)
vdata8 data8 0 pwl(0 0 1u 0 1.001u {vdd*g8} 1.3u {vdd*g8} 1.301u 0 1.5u 0 1.501u {vdd*o8} 1.8u {vdd*o8} 1.801u 0)
vdata7 data7 0 pwl(0 0 1u 0 1.001u {vdd*g7} 1.3u {vdd*g7} 1.301u 0 1.5u 0 1.501u {vdd*o7} 1.8u {vdd*o7} 1.801u 0)
vdata6 data6 0 pwl(0 0 1u 0 1.001u {vdd*g6} 1.3u {vdd*g6} 1.301u 0 1.5u 0 1.501u {vdd*o6} 1.8u {vdd*o6} 1.801u 0)
vdata5 data5 0 pwl(0 0 1u 0 1.001u {vdd*g5} 1.3u {vdd*g5} 1.301u 0 1.5u 0 1.501u {vdd*o5} 1.8u {vdd*o5} 1.801u 0)
vdata4 data4 0 pwl(0 0 1u 0 1.001u {vdd*g4} 1.3u {vdd*g4} 1.301u 0 1.5u 0 1.501u {vdd*o4} 1.8u {vdd*o4} 1.801u 0)
vdata3 data3 0 pwl(0 0 1u 0 1.001u {vdd*g3} 1.3u {vdd*g3} 1.301u 0 1.5u 0 1.501u {vdd*o3} 1.8u {vdd*o3} 1.801u 0)
vdata2 data2 0 pwl(0 0 1u 0 1.001u {vdd*g2} 1.3u {vdd*g2} 1.301u 0 1.5u 0 1.501u {vdd*o2} 1.8u {vdd*o2} 1.801u 0)
vdata1 data1 0 pwl(0 0 1u 0 1.001u {vdd*g1} 1.3u {vdd*g1} 1.301u 0 1.5u 0 1.501u {vdd*o1} 1.8u {vdd*o1} 1.801u 0)
vdata0 data0 0 pwl(0 0 1u 0 1.001u {vdd*g0} 1.3u {vdd*g0} 1.301u 0 1.5u 0 1.501u {vdd*o0} 1.8u {vdd*o0} 1.801u 0)

* CONTROLLER
* Bridges: 1 ns thresholds delay in, 1 ns model delay, 1 ns edges out.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
.model bits_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n
.model ladrem_ctrl d_cosim simulation="$ROOT/build/cosim/ladrem_cosim.so" delay=1n
* The clock drives only the controller, so it is made in the digital domain and sets no analog
* time points.
vclkctl clkctl 0 1
aclk clkctl clk_d clock
.model clock d_osc cntl_array=[0 2] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n
actrl_in [rst_n start EN calibrate cfg_write addr2 addr1 addr0
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0]
+ [rst_d start_d en_d cal_d cfgw_d addr2_d addr1_d addr0_d
+ data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] ctrl_in
actrl [clk_d rst_d start_d en_d cal_d cfgw_d addr2_d addr1_d addr0_d
+ data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [sen_d half_d clr_d valid_d ready_d busy_d ovr_d calerr_d
+ c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 alert_d] ladrem_ctrl
actrl_out [sen_d half_d clr_d] [sen_c half_c clr_c] ctrl_out
abits [valid_d ready_d ovr_d calerr_d c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 alert_d]
+ [valid ready ovr calerr b_c12 b_c11 b_c10 b_c9 b_c8 b_c7 b_c6 b_c5 b_c4 b_c3 b_c2 b_c1 b_c0
+ b_o14 b_o13 b_o12 b_o11 b_o10 b_o9 b_o8 b_o7 b_o6 b_o5 b_o4 b_o3 b_o2 b_o1 b_o0
+ b_t15 b_t14 b_t13 b_t12 b_t11 b_t10 b_t9 b_t8 b_t7 b_t6 b_t5 b_t4 b_t3 b_t2 b_t1 b_t0 alert] bits_out

* KIT BUFFERS ON THE MACRO'S INPUTS
xbsen sen_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
xbhalf half_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbclr clr_c 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

* DUT
xdut VDDA 0 SEN HALF CLR EN ladrem_analog
cen EN 0 5f

* CODE AND OFFSET IN COUNTS, TEMPERATURE IN C
bcode code 0 v = (4096*v(b_c12) + 2048*v(b_c11) + 1024*v(b_c10) + 512*v(b_c9) + 256*v(b_c8) + 128*v(b_c7)
+ + 64*v(b_c6) + 32*v(b_c5) + 16*v(b_c4) + 8*v(b_c3) + 4*v(b_c2) + 2*v(b_c1) + v(b_c0)) / 2
boffset offset 0 v = (-16384*v(b_o14) + 8192*v(b_o13) + 4096*v(b_o12) + 2048*v(b_o11) + 1024*v(b_o10)
+ + 512*v(b_o9) + 256*v(b_o8) + 128*v(b_o7) + 64*v(b_o6) + 32*v(b_o5) + 16*v(b_o4) + 8*v(b_o3)
+ + 4*v(b_o2) + 2*v(b_o1) + v(b_o0)) / 2
btemperature temperature 0 v = (-32768*v(b_t15) + 16384*v(b_t14) + 8192*v(b_t13) + 4096*v(b_t12)
+ + 2048*v(b_t11) + 1024*v(b_t10) + 512*v(b_t9) + 256*v(b_t8) + 128*v(b_t7) + 64*v(b_t6) + 32*v(b_t5)
+ + 16*v(b_t4) + 8*v(b_t3) + 4*v(b_t2) + 2*v(b_t1) + v(b_t0)) / 16

.save v(SEN) v(HALF) v(EN) v(valid) v(ready) v(ovr) v(calerr) v(code) v(offset) v(temperature) v(alert)
+ i(vdda)
.save v(xdut.RAMP) v(xdut.VPTAT) v(xdut.VHALF)

.control
set wr_singlescale
set wr_vecnames
* The step is held under 40 ns so that the 50 ns valid strobe, which comes after the analog
* macro has gone quiet, always has a time point inside it.
tran 100n 300u 0 40n
wrdata convert.txt v(SEN) v(HALF) v(EN) v(valid) v(ready) v(ovr) v(calerr) v(code) v(offset) v(temperature) v(alert) i(vdda) v(xdut.RAMP) v(xdut.VPTAT) v(xdut.VHALF)
.endc
.end
