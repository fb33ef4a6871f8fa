Ladrem ramp switch leakage at V_PTAT

.include ../spice/ladrem_core.spice

* SUPPLY AND CONTROLS
vdd VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vrst RST 0 0

* DUT
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core

* RAMP AND COMPARATOR BIAS
vramp RAMP 0 0.4
vbias IBCMP 0 0.6

.control
* V_PTAT
op
let vptat_v = v(VPTAT)
set vptat_level = $&vptat_v

* RAMP AT 0 V AND AT V_PTAT
* At 0 V the reset and dump switches have no voltage across them and take nothing, so the
* ramp receives I_REF. At V_PTAT it receives I_REF less their leakage. The cascoded mirror's
* own output conductance over that swing counts as leakage, which errs on the high side.
alter vramp dc = 0
op
let i_zero = i(vramp)
set iref_level = $&i_zero
alter vramp dc = $vptat_level
op
let i_vptat = i(vramp)

let iref = $iref_level
let leakage = iref - i_vptat
let leakage_pct = 100 * leakage / iref
let leakage_pa = leakage * 1e12
let iref_na = iref * 1e9
echo "leakage_pct = $&leakage_pct"
echo "leakage_pa = $&leakage_pa"
echo "iref_na = $&iref_na"
echo "vptat_v = $vptat_level"
.endc
.end
