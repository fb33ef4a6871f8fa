Ladrem comparator delay at V_PTAT and at V_PTAT/2

* SOURCES FROM THE CORE
* The core's outputs are high-impedance mirror currents: IBCMP into the comparator's diode, I_V
* into R_PTAT with its mid-tap, and I_REF into the ramp capacitor. Each is a current with the
* core's value at 27 C. IBCMP and V_PTAT scale with absolute temperature, and I_REF is held at
* its 27 C value so that both thresholds see the same slope. R_PTAT is 22 units of 47.1 kohm.
.param vdd=1.8
.param ibias_27=217n
.param vptat_27=0.368
.param rptat=1.036meg
.param iref=205n
.param cramp=26p

* TIMING
* The comparator is enabled from the start, and I_REF is steered onto the ramp at 10 us, once
* the bias and the tap's capacitor have settled. RAMP starts from 0 V as after the reset. The ramp reaches V_PTAT within 62 us at 120 C.
.param t_start=10u

* SUPPLIES
* The kit cells sit on their own source, so that i(vdda) is the comparator's alone.
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* ENABLE THROUGH KIT BUFFERS
ven en_c 0 {vdd}
xben en_c 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
venb enb_c 0 0
xbenb enb_c 0 0 VDRV VDRV ENB sky130_fd_sc_hd__buf_2

* ONE CONVERSION
* CMP drives a NOR input of the size of the enable latch's, with the other input low as CLR is.
* VTH carries the tap's capacitor (cap_mim_m3_1, 22.21 um square).
.subckt conversion VDDA EN ENB VTH
bibias 0 IBIAS i = {ibias_27}*(temper + 273.15)/300.15
xcmp VDDA 0 EN ENB IBIAS VTH RAMP CMP comparator
xload CMP 0 0 0 VDDA VDDA CMPB sky130_fd_sc_hd__nor2_1
iref 0 RAMP pwl(0 0 {t_start} 0 {t_start+1n} {iref})
cramp RAMP 0 {cramp}
ctap VTH 0 987f
.ends

* THRESHOLDS
* Each conversion has its own R_PTAT, and its tap through the on-resistance of tap_select's
* transmission gate. The source impedance matters: the pair's gate current during the ramp flows
* through it, and it is R_PTAT at the top tap and half of it at the mid-tap.
bivfull 0 PTAT_FULL i = {vptat_27/rptat}*(temper + 273.15)/300.15
rupperfull PTAT_FULL HALF_FULL {rptat/2}
rlowerfull HALF_FULL 0 {rptat/2}
rtapfull PTAT_FULL VTH_FULL 5k
xfull VDDA EN ENB VTH_FULL conversion

bivhalf 0 PTAT_HALF i = {vptat_27/rptat}*(temper + 273.15)/300.15
rupperhalf PTAT_HALF HALF_HALF {rptat/2}
rlowerhalf HALF_HALF 0 {rptat/2}
rtaphalf HALF_HALF VTH_HALF 5k
xhalf VDDA EN ENB VTH_HALF conversion

.ic v(xfull.RAMP)=0 v(xhalf.RAMP)=0

.save v(VDDA) v(xfull.RAMP) v(VTH_FULL) v(xfull.CMP) v(xhalf.RAMP) v(VTH_HALF) v(xhalf.CMP)

.control
set wr_singlescale

* The trip moves with the time step, so the step is held at 1 ns through the whole ramp.
tran 1n 75u 0 1n
meas tran supply find v(VDDA) at=1u
let half_vdd = 0.5 * supply

* THRESHOLDS AS SET BEFORE THE RAMP
meas tran vth_full find v(VTH_FULL) at=9.9u
meas tran vth_half find v(VTH_HALF) at=9.9u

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
