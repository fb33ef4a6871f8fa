Ladrem PTAT start-up under a supply ramp and after an enable cycle

.include ../spice/ladrem_core.spice

* TIMING
* VDDA ramps in 10 us with EN tied to it. EN then drops at t_off, which ends the ramp phase,
* and rises again at t_on once the core has been idle for 20 us.
.param vdd=1.8
.param t_ramp=10u
.param t_off=80u
.param t_on=100u
.param t_edge=10n

* SUPPLY AND ENABLE
vdda VDDA 0 pwl(0 0 {t_ramp} {vdd})
ven EN 0 pwl(0 0 {t_ramp} {vdd} {t_off} {vdd} {t_off+t_edge} 0 {t_on} 0 {t_on+t_edge} {vdd})
venb ENB 0 pwl(0 0 {t_off} 0 {t_off+t_edge} {vdd} {t_on} {vdd} {t_on+t_edge} 0)
vrst RST 0 0

* DUT
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core

* LOADS
* With RST low, RAMP is held at 0.2 V, inside the ramp's swing, so that the current in vramp
* is I_REF. IBCMP feeds the comparator, whose inputs see V_PTAT through tap_select and the
* ramp level.
vramp RAMP 0 0.2
vhalf HALF 0 0
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator

.save v(VDDA) v(EN) v(VPTAT) i(vramp) v(IBCMP) v(xcore.STARTB)

.control
set wr_singlescale
set wr_vecnames
tran 10n 160u
wrdata startup.txt v(VDDA) v(EN) v(VPTAT) i(vramp) v(IBCMP) v(xcore.STARTB)
.endc
.end
