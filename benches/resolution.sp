Ladrem pulse width at -40 and 120 C and the temperature step of one count

.include ../spice/ladrem_core.spice
.include ../spice/ladrem_analog.spice

.param vdd=1.8
.csparam half_vdd={vdd/2}

* SUPPLIES
* The macro and the kit buffers that drive it sit on separate sources at the same level.
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* START PULSE AND STATIC CONTROLS
vsen sen_in 0 pulse(0 {vdd} 1u 1n 1n 15u 200u)
vhalf half_in 0 0
vclr clr_in 0 0

* KIT BUFFERS ON THE MACRO'S INPUTS
xbsen sen_in 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
xbhalf half_in 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbclr clr_in 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

* DUT
xdut VDDA 0 SEN HALF CLR EN ladrem_analog

* CONTROLLER INPUT ON EN
xben EN 0 0 VDRV VDRV en_out sky130_fd_sc_hd__buf_2

.control
save SEN EN

* CONVERSION AT -40 C
option temp=-40
tran 20n 100u
meas tran width_cold trig v(SEN) val=$&half_vdd fall=1 targ v(EN) val=$&half_vdd fall=1 td=16u
set plot_cold = $curplot

* CONVERSION AT 120 C
option temp=120
tran 20n 100u
meas tran width_hot trig v(SEN) val=$&half_vdd fall=1 targ v(EN) val=$&half_vdd fall=1 td=16u
set plot_hot = $curplot

* FIGURES
let span = {$plot_hot}.width_hot - {$plot_cold}.width_cold
let lsb_c = 160 / (span * 20e6)
let width_cold_us = 1e6 * {$plot_cold}.width_cold
let width_hot_us = 1e6 * {$plot_hot}.width_hot
echo "lsb_c = $&lsb_c"
echo "width_cold_us = $&width_cold_us"
echo "width_hot_us = $&width_hot_us"
.endc
.end
