Ladrem noise of V_PTAT, V_PTAT/2 and I_REF for the calibration budget

.include ../spice/ladrem_core.spice

.param vdd=1.8

* SUPPLY AND CONTROLS
vdd VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vrst RST 0 0
vhalf HALF 0 0

* DUT AND ITS LOADS
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator

* I_REF SENSE
* RAMP is held in the middle of its swing. The current-controlled source is noiseless, so the
* noise at IREF_SENSE is that of I_REF in A per root Hz.
vramp RAMP 0 dc 0.2 ac 1
hsense IREF_SENSE 0 vramp 1

.control
op
let iref = i(vramp)
let vptat = v(VPTAT)
let supply = v(VDDA)
set supply_level = $&supply
set wr_singlescale
set wr_vecnames
print iref vptat > noise_op.txt

noise v(IREF_SENSE) vramp dec 20 100 100meg
setplot previous
wrdata noise_iref.txt onoise_spectrum

noise v(VTH) vramp dec 20 100 100meg
setplot previous
wrdata noise_full.txt onoise_spectrum

alter vhalf dc = $supply_level
noise v(VTH) vramp dec 20 100 100meg
setplot previous
wrdata noise_half.txt onoise_spectrum
.endc
.end
