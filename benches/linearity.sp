Ladrem core DC temperature sweep of V_PTAT and I_REF

.include ../spice/ladrem_core.spice

.param vdd=1.8

* SUPPLY AND CONTROLS
vdd VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vrst RST 0 0

* DUT
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core

* LOADS
* I_REF runs into a source at the middle of the ramp. IBCMP feeds the comparator, whose
* inputs see that ramp level and V_PTAT through tap_select.
vramp RAMP 0 0.2
vhalf HALF 0 0
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator

.control
save VPTAT vramp#branch
dc temp -40 120 5
let vptat = v(VPTAT)
let iref = i(vramp)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vptat iref
.endc
.end
