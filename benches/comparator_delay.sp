Ladrem comparator delay at V_PTAT and at V_PTAT/2

* SOURCES FROM THE CORE
* The core's outputs are high-impedance mirror currents: IBCMP into the comparator's diode, I_V
* into R_PTAT with its mid-tap, and I_REF into the ramp capacitor. Each is a current with the
* core's value at 27 C. IBCMP and V_PTAT scale with absolute temperature, and I_REF is held at
* its 27 C value so that both thresholds see the same slope.
.param vdd=1.8
.param ibias_27=217n
.param vptat_27=0.368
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
.subckt conversion VDDA EN ENB VTH
bibias 0 IBIAS i = {ibias_27}*(temper + 273.15)/300.15
xcmp VDDA 0 EN ENB IBIAS VTH RAMP CMP comparator
xload CMP 0 0 0 VDDA VDDA CMPB sky130_fd_sc_hd__nor2_1
iref 0 RAMP pwl(0 0 {t_start} 0 {t_start+1n} {iref})
cramp RAMP 0 {cramp}
.ends

* R_PTAT
* Each conversion has its own R_PTAT of 22 res_high_po units with its mid-tap after the eleventh.
* The core's I_V is a ratio of two res_high_po strings, so V_PTAT follows absolute temperature
* whatever the resistors' corner and temperature coefficient. I_V is therefore taken from a
* replica string held at that V_PTAT.
bvreplica REPLICA 0 v = {vptat_27}*(temper + 273.15)/300.15
vreplica REPLICA REPLICA_TOP 0
xrrep0 REPLICA_TOP RREP1 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep1 RREP1 RREP2 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep2 RREP2 RREP3 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep3 RREP3 RREP4 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep4 RREP4 RREP5 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep5 RREP5 RREP6 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep6 RREP6 RREP7 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep7 RREP7 RREP8 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep8 RREP8 RREP9 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep9 RREP9 RREP10 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep10 RREP10 RREP11 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep11 RREP11 RREP12 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep12 RREP12 RREP13 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep13 RREP13 RREP14 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep14 RREP14 RREP15 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep15 RREP15 RREP16 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep16 RREP16 RREP17 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep17 RREP17 RREP18 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep18 RREP18 RREP19 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep19 RREP19 RREP20 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep20 RREP20 RREP21 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrrep21 RREP21 0 0 sky130_fd_pr__res_high_po W=0.69 L=100

fivfull 0 PTAT_FULL vreplica 1
xrfull0 PTAT_FULL RFULL1 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull1 RFULL1 RFULL2 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull2 RFULL2 RFULL3 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull3 RFULL3 RFULL4 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull4 RFULL4 RFULL5 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull5 RFULL5 RFULL6 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull6 RFULL6 RFULL7 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull7 RFULL7 RFULL8 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull8 RFULL8 RFULL9 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull9 RFULL9 RFULL10 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull10 RFULL10 VHALF_FULL 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull11 VHALF_FULL RFULL12 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull12 RFULL12 RFULL13 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull13 RFULL13 RFULL14 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull14 RFULL14 RFULL15 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull15 RFULL15 RFULL16 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull16 RFULL16 RFULL17 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull17 RFULL17 RFULL18 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull18 RFULL18 RFULL19 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull19 RFULL19 RFULL20 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull20 RFULL20 RFULL21 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrfull21 RFULL21 0 0 sky130_fd_pr__res_high_po W=0.69 L=100

fivhalf 0 PTAT_HALF vreplica 1
xrhalf0 PTAT_HALF RHALF1 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf1 RHALF1 RHALF2 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf2 RHALF2 RHALF3 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf3 RHALF3 RHALF4 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf4 RHALF4 RHALF5 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf5 RHALF5 RHALF6 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf6 RHALF6 RHALF7 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf7 RHALF7 RHALF8 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf8 RHALF8 RHALF9 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf9 RHALF9 RHALF10 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf10 RHALF10 VHALF_HALF 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf11 VHALF_HALF RHALF12 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf12 RHALF12 RHALF13 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf13 RHALF13 RHALF14 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf14 RHALF14 RHALF15 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf15 RHALF15 RHALF16 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf16 RHALF16 RHALF17 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf17 RHALF17 RHALF18 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf18 RHALF18 RHALF19 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf19 RHALF19 RHALF20 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf20 RHALF20 RHALF21 0 sky130_fd_pr__res_high_po W=0.69 L=100
xrhalf21 RHALF21 0 0 sky130_fd_pr__res_high_po W=0.69 L=100

* THRESHOLDS
* Each conversion has its own tap_select, its HALF driven through a kit buffer, which puts
* R_PTAT or its mid-tap through the tap's own series resistor and switch onto VTH.
vhalfin half_c 0 {vdd}
xbhalf half_c 0 0 VDRV VDRV HALF_ON sky130_fd_sc_hd__buf_2
vfullin full_c 0 0
xbfull full_c 0 0 VDRV VDRV HALF_OFF sky130_fd_sc_hd__buf_2
xtapfull VDDA 0 HALF_OFF PTAT_FULL VHALF_FULL VTH_FULL tap_select
xfull VDDA EN ENB VTH_FULL conversion
xtaphalf VDDA 0 HALF_ON PTAT_HALF VHALF_HALF VTH_HALF tap_select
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
