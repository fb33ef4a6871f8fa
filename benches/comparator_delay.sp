Ladrem comparator delay at V_PTAT and at V_PTAT/2

* SOURCES FROM THE CORE
* The core's outputs are high-impedance mirror currents: IBCMP into the comparator's diode, I_V
* into R_PTAT with its mid-tap, and I_REF into the ramp capacitor. Each is a current with the
* core's value at 27 C. IBCMP and V_PTAT scale with absolute temperature, I_REF is held at its
* 27 C value so that both thresholds see the same slope.
.param vdd=1.8
.param ibias_27=217n
.param vptat_27=0.368
.param rptat=1.036meg
.param iref=205n
.param cramp=26p

* TIMING
* SEN keeps the latch set for 10 us, so that the bias and the tap's capacitor settle before RST
* falls and the ramp starts. The ramp reaches V_PTAT within 62 us at 120 C.
.param t_sen=10u

* SUPPLIES
* The kit buffers sit on their own source, so that i(vdda) is the comparator's and the latch's.
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* START, TAP AND CLEAR THROUGH KIT BUFFERS
vsen sen_c 0 pwl(0 {vdd} {t_sen} {vdd} {t_sen+1n} 0)
xbsen sen_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
vfull full_c 0 0
xbfull full_c 0 0 VDRV VDRV FULL sky130_fd_sc_hd__buf_2
vhalf half_c 0 {vdd}
xbhalf half_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
vclr clr_c 0 0
xbclr clr_c 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

* ONE CONVERSION
* The comparator between its real neighbours: tap_select on VTH, the enable latch on CMP, EN and
* ENB, and the ramp capacitor with a reset switch of the core's size on RAMP.
.subckt conversion VDDA SEN TAP CLR
bibias 0 IBIAS i = {ibias_27}*(temper + 273.15)/300.15
biv 0 VPTAT i = {vptat_27/rptat}*(temper + 273.15)/300.15
rupper VPTAT VHALF {rptat/2}
rlower VHALF 0 {rptat/2}
xtap VDDA 0 TAP VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBIAS VTH RAMP CMP comparator
xlatch VDDA 0 SEN CMP CLR EN ENB RST enable_latch
iref 0 RAMP {iref}
cramp RAMP 0 {cramp}
xreset RAMP RST 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
.ends

xfull VDDA SEN FULL CLR conversion
xhalf VDDA SEN HALF CLR conversion

.save v(VDDA) v(SEN) v(xfull.RAMP) v(xfull.VTH) v(xfull.CMP) v(xhalf.RAMP) v(xhalf.VTH) v(xhalf.CMP)

.control
set wr_singlescale

* The trip moves with the time step, so the step is held at 1 ns through the whole ramp.
tran 1n 75u 0 1n
meas tran supply find v(VDDA) at=1u
let half_vdd = 0.5 * supply

* THRESHOLDS AS SET BEFORE THE RAMP
meas tran vth_full find v(xfull.VTH) at=9.9u
meas tran vth_half find v(xhalf.VTH) at=9.9u

* DELAY FROM THE RAMP'S CROSSING OF THE SETTLED THRESHOLD TO CMP
meas tran ramp_full when v(xfull.RAMP)=$&vth_full rise=1 td=10u
meas tran ramp_half when v(xhalf.RAMP)=$&vth_half rise=1 td=10u
meas tran cmp_full when v(xfull.CMP)=$&half_vdd rise=1 td=10u
meas tran cmp_half when v(xhalf.CMP)=$&half_vdd rise=1 td=10u

* FIGURES
* One count of the code is half a 20 MHz period, 25 ns, and the calibrated code carries twice
* the difference of the two delays.
let delay_full_ns = 1e9 * (cmp_full - ramp_full)
let delay_half_ns = 1e9 * (cmp_half - ramp_half)
let difference_ns = delay_full_ns - delay_half_ns
let calibration_lsb = 2 * difference_ns / 25
let vth_full_v = vth_full
let vth_half_v = vth_half
echo "delay_full_ns = $&delay_full_ns"
echo "delay_half_ns = $&delay_half_ns"
echo "difference_ns = $&difference_ns"
echo "calibration_lsb = $&calibration_lsb"
echo "vth_full_v = $&vth_full_v"
echo "vth_half_v = $&vth_half_v"
.endc
.end
