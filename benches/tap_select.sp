Ladrem tap select, VTH settling after HALF toggles

.param vdd=1.8
.csparam half_vdd={vdd/2}

* SUPPLIES
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* R_PTAT
* The core's string of 22 res_high_po units with its mid-tap at VHALF, fed with a PTAT current
* as from the mirror bank's cascoded output. The current gives about 0.37 V at 27 C on the
* typical resistors, and its scale follows the kit's temperature coefficients so that V_PTAT
* stays proportional to absolute temperature.
bptat 0 VPTAT i = 354n * (temper + 273.15) / 300.15 * (1 - 0.514e-3 * 3 + 1.22e-6 * 9)
+ / (1 + 0.514e-3 * (temper - 30) + 1.22e-6 * (temper - 30) * (temper - 30))
xr0 N1 VPTAT 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr1 N2 N1 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr2 N3 N2 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr3 N4 N3 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr4 N5 N4 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr5 N6 N5 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr6 N7 N6 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr7 N8 N7 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr8 N9 N8 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr9 N10 N9 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr10 VHALF N10 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr11 N12 VHALF 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr12 N13 N12 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr13 N14 N13 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr14 N15 N14 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr15 N16 N15 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr16 N17 N16 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr17 N18 N17 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr18 N19 N18 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr19 N20 N19 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr20 N21 N20 0 sky130_fd_pr__res_high_po W=0.69 L=100
xr21 0 N21 0 sky130_fd_pr__res_high_po W=0.69 L=100

* HALF
* From the controller through a kit buffer: low at 5 us, high again at 45 us
vhalf half_in 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 45u 0 45.001u {vdd})
xbhalf half_in 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2

* DUT
xdut VDDA 0 HALF VPTAT VHALF VTH tap_select

* COMPARATOR INPUT
* The comparator's input device on VTH, with its share of the tail current
xin 0 VTH TAIL VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
itail VDDA TAIL 300n

.control
option reltol=1e-6
save VTH HALF VPTAT VHALF
tran 20n 85u
meas tran t_fall when v(HALF)=$&half_vdd fall=1
meas tran t_rise when v(HALF)=$&half_vdd rise=1
meas tran vth_full find v(VTH) at=44.9u
meas tran vth_half find v(VTH) at=84.9u

* LAST EXCURSION OF MORE THAN 40 UV
* 40 uV is 0.1 LSB at the ramp's slope of about 0.39 mV a count
let window_full = (time gt 4u) * (time lt 44.9u)
let window_half = (time gt 44u) * (time lt 84.9u)
let error_full = window_full * abs(v(VTH) - vth_full)
let error_half = window_half * abs(v(VTH) - vth_half)
meas tran end_full when error_full=40u fall=last
meas tran end_half when error_half=40u fall=last
let settle_full_us = 1e6 * (end_full - t_fall)
let settle_half_us = 1e6 * (end_half - t_rise)
let settle_us = (settle_full_us + settle_half_us + abs(settle_full_us - settle_half_us)) / 2
echo "settle_us = $&settle_us"
echo "settle_full_us = $&settle_full_us"
echo "settle_half_us = $&settle_half_us"
echo "vth_full_v = $&vth_full"
echo "vth_half_v = $&vth_half"
.endc
.end
