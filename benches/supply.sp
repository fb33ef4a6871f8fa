Ladrem pulse width against supply and temperature at 27 C

.include ../spice/ladrem_core.spice
.include ../spice/ladrem_analog.spice

* SUPPLY
* The bench steps its own supply with alterparam, so the macro and its drivers follow
* supply and not the corner's vdd.
.param supply=1.8

vdda VDDA 0 {supply}
vdrv VDRV 0 {supply}

* START PULSE AND STATIC CONTROLS
vsen sen_in 0 pulse(0 {supply} 1u 1n 1n 15u 200u)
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

* ACCURACY
* A supply step moves the width by tens of ns in 57 us, which is below what reltol 1e-4
* resolves on the ramp, so every run uses 1e-5. A reset reloads the deck's options, so the
* options are set again after each one.

* 1.8 V AT 27 AND 37 C
option reltol=1e-5 temp=27
tran 20n 100u
meas tran width_27c trig v(SEN) val=0.9 fall=1 targ v(EN) val=0.9 fall=1 td=16u
set plot_27c = $curplot

option temp=37
tran 20n 100u
meas tran width_37c trig v(SEN) val=0.9 fall=1 targ v(EN) val=0.9 fall=1 td=16u
set plot_37c = $curplot

* 1.62 AND 1.98 V AT 27 C
alterparam supply=1.62
reset
option reltol=1e-5 temp=27
tran 20n 100u
meas tran width_162 trig v(SEN) val=0.81 fall=1 targ v(EN) val=0.81 fall=1 td=16u
set plot_162 = $curplot

alterparam supply=1.98
reset
option reltol=1e-5 temp=27
tran 20n 100u
meas tran width_198 trig v(SEN) val=0.99 fall=1 targ v(EN) val=0.99 fall=1 td=16u
set plot_198 = $curplot

* FIGURES
let slope = ({$plot_37c}.width_37c - {$plot_27c}.width_27c) / 10
let change = ({$plot_198}.width_198 - {$plot_162}.width_162) / 0.36
let supply_signed_c_per_v = change / slope
let sensitivity_c_per_v = abs(supply_signed_c_per_v)
let width_us = 1e6 * {$plot_27c}.width_27c
let slope_ns_per_c = 1e9 * slope
echo "sensitivity_c_per_v = $&sensitivity_c_per_v"
echo "supply_signed_c_per_v = $&supply_signed_c_per_v"
echo "width_us = $&width_us"
echo "slope_ns_per_c = $&slope_ns_per_c"
.endc
.end
