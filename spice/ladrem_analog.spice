* The whole analog macro: core, ramp capacitor, threshold tap, comparator and enable latch.
* The core comes from ladrem_core.spice, or from its extraction, included beside this file.

.subckt ladrem_analog VDDA VSSA SEN HALF CLR EN
xcore VDDA VSSA EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
xcap RAMP VSSA ramp_cap
xtap VDDA VSSA HALF VPTAT VHALF VTH tap_select
xcmp VDDA VSSA EN ENB IBCMP VTH RAMP CMP comparator
xlatch VDDA VSSA SEN CMP CLR EN ENB RST enable_latch
.ends
