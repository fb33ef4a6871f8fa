Ladrem core DC ratio at 27 C with mismatch, read against the nominal sweep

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

* SAMPLE AT 27 C
option temp=27
op
let vptat_sample = v(VPTAT)
let iref_sample = i(vramp)
set sample_plot = $curplot

* NOMINAL TRANSFER
* The kit scales every mismatch term by mismatch_factor, so zero and a reset give the
* nominal devices of the same run.
alterparam mismatch_factor=0
reset
dc temp -40 120 5
let vptat = v(VPTAT)
let iref = i(vramp)
let vptat_sample = 0 * vptat + {$sample_plot}.vptat_sample
let iref_sample = 0 * iref + {$sample_plot}.iref_sample

set wr_singlescale
set wr_vecnames
wrdata mismatch.txt vptat iref vptat_sample iref_sample
.endc
.end
