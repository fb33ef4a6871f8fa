Ladrem core DC ratio at -40, 27 and 120 C with mismatch, beside the nominal core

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
* I_REF runs into a source at the middle of the ramp, and IBCMP feeds the comparator as in the
* mismatch bench.
vramp RAMP 0 0.2
vhalf HALF 0 0
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator

.control
save VPTAT vramp#branch
set wr_singlescale
set wr_vecnames

* SAMPLE, THEN THE NOMINAL DEVICES OF THE SAME RUN
* The kit scales every mismatch term by mismatch_factor, so zero and a reset give the nominal core.
foreach devices sample nominal
  strcmp other $devices sample
  if $other ne 0
    alterparam mismatch_factor=0
    reset
  end
  foreach celsius -40 27 120
    option temp=$celsius
    op
    let vptat = v(VPTAT)
    let iref = i(vramp)
    echo "$devices $celsius $&vptat $&iref" >> trim_mismatch.txt
  end
end
.endc
.end
