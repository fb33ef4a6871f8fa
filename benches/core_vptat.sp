Ladrem core V_PTAT from a DC operating point, outputs at their levels in the macro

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
* I_REF runs into a source at the middle of the ramp, and IBCMP into a source at the
* level of the comparator's bias diode. VPTAT and VHALF drive only gates in the macro.
vramp RAMP 0 0.2
vbias IBCMP 0 0.6

.control
op
let vptat_v = v(VPTAT)
let vhalf_v = v(VHALF)
let iref_na = i(vramp) * 1e9
echo "vptat_v = $&vptat_v"
echo "vhalf_v = $&vhalf_v"
echo "iref_na = $&iref_na"
.endc
.end
