Ladrem whole conversion, transistors with the controller in d_cosim

.include ../spice/ladrem_core.spice
.include ../spice/ladrem_analog.spice

* TIMING
* start is raised once calibration has ended at every corner and at the crossings (the slowest
* pair, ff with res and cap high at 120 C, ends near 155 us); the conversion then runs for SETTLE
* (20 us) plus the ramp, and the macro idles to the end of the run.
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
actrl_in [rst_n start EN] [rst_d start_d en_d] ctrl_in
actrl [clk_d rst_d start_d en_d]
+ [sen_d half_d clr_d valid_d ready_d busy_d ovr_d calerr_d
+ c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] ladrem_ctrl
actrl_out [sen_d half_d clr_d] [sen_c half_c clr_c] ctrl_out
abits [valid_d ready_d ovr_d calerr_d c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [valid ready ovr calerr b_c12 b_c11 b_c10 b_c9 b_c8 b_c7 b_c6 b_c5 b_c4 b_c3 b_c2 b_c1 b_c0
+ b_o14 b_o13 b_o12 b_o11 b_o10 b_o9 b_o8 b_o7 b_o6 b_o5 b_o4 b_o3 b_o2 b_o1 b_o0] bits_out

* KIT BUFFERS ON THE MACRO'S INPUTS
xbsen sen_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
xbhalf half_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbclr clr_c 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

* DUT
xdut VDDA 0 SEN HALF CLR EN ladrem_analog
cen EN 0 5f

* CODE AND OFFSET IN COUNTS
bcode code 0 v = (4096*v(b_c12) + 2048*v(b_c11) + 1024*v(b_c10) + 512*v(b_c9) + 256*v(b_c8) + 128*v(b_c7)
+ + 64*v(b_c6) + 32*v(b_c5) + 16*v(b_c4) + 8*v(b_c3) + 4*v(b_c2) + 2*v(b_c1) + v(b_c0)) / 2
boffset offset 0 v = (-16384*v(b_o14) + 8192*v(b_o13) + 4096*v(b_o12) + 2048*v(b_o11) + 1024*v(b_o10)
+ + 512*v(b_o9) + 256*v(b_o8) + 128*v(b_o7) + 64*v(b_o6) + 32*v(b_o5) + 16*v(b_o4) + 8*v(b_o3)
+ + 4*v(b_o2) + 2*v(b_o1) + v(b_o0)) / 2

.save v(SEN) v(HALF) v(EN) v(valid) v(ready) v(ovr) v(calerr) v(code) v(offset) i(vdda)
.save v(xdut.RAMP) v(xdut.VPTAT) v(xdut.VHALF)

.control
set wr_singlescale
set wr_vecnames
tran 100n 300u
wrdata convert.txt v(SEN) v(HALF) v(EN) v(valid) v(ready) v(ovr) v(calerr) v(code) v(offset) i(vdda) v(xdut.RAMP) v(xdut.VPTAT) v(xdut.VHALF)
.endc
.end
