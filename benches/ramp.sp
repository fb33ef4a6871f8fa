Ladrem ramp switch leakage at V_PTAT

.include ../spice/ladrem_core.spice

* SUPPLY AND CONTROLS
vdd VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vrst RST 0 0

* DUT
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core

* RAMP AND THE MATCHED COPY HELD AT V_PTAT
* IBCMP is built from the same units and cascode as I_REF, so with both outputs at V_PTAT
* the difference of the two currents is what the reset and dump switches take.
eramp RAMP 0 VPTAT 0 1
ecopy IBCMP 0 VPTAT 0 1

.control
op
let i_ramp = i(eramp)
let i_copy = i(ecopy)
let leakage_pct = 100 * (i_copy - i_ramp) / i_copy
let iref_na = i_ramp * 1e9
let vptat_v = v(VPTAT)
echo "leakage_pct = $&leakage_pct"
echo "iref_na = $&iref_na"
echo "vptat_v = $&vptat_v"
.endc
.end
