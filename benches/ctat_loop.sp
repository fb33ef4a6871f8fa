Ladrem CTAT V_GS loop gain by double injection at M1's gate

.include ../spice/ladrem_core.spice

.param vdd=1.8
.param u=1

* SUPPLY AND CONTROLS
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vrst RST 0 {vdd}

* CORE WITH THE LOOP BROKEN
* The macro joins the core's VX and VG1. Here vi joins them at DC, with + on VG1, and ii
* drives VG1. Run 1 (u=1) injects voltage, run 2 (u=0) injects current.
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VX VG1 ladrem_core
vi VG1 VX dc 0 ac {u}
ii 0 VG1 dc 0 ac {1-u}

* LOADS
* IBCMP feeds the comparator, whose inputs see V_PTAT through tap_select and RAMP at 0 V.
xcap RAMP 0 ramp_cap
vhalf HALF 0 0
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator

.control
op
let vptat_v = v(VPTAT)
let vgs_v = v(VX)
echo "vptat_v = $&vptat_v"
echo "vgs_v = $&vgs_v"

ac dec 40 1 1g
let vx1 = v(VG1)
let ix1 = i(vi)
alterparam u=0
reset
ac dec 40 1 1g
let vx2 = v(VG1)
let ix2 = i(vi)

* LOOP GAIN
let loop = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_gain_db = loop_db[0]
let low_phase_deg = loop_phase[0]
echo "loop_gain_db = $&loop_gain_db"
echo "low_phase_deg = $&low_phase_deg"

* UNWRAP CHECK
* A negative-feedback loop starts near 0 deg. If it does not, the gain is lifted out of reach
* so that the crossing below fails and voids the run.
let lift = 0
if abs(low_phase_deg) gt 20
  echo "error: loop phase at 1 Hz is $&low_phase_deg deg"
  let lift = 1000
end
let loop_db_checked = loop_db + lift

* MARGIN
meas ac unity_gain_hz when loop_db_checked=0 fall=1
meas ac unity_phase_deg find loop_phase at=$&unity_gain_hz
let phase_margin_deg = 180 + unity_phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
