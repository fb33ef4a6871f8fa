Ladrem calibration noise: crossing-time spectra at both taps and the comparator's own noise

.include ../spice/ladrem_core.spice

.param vdd=1.8
.param half_select=0
.param rnorm=1.75meg
.param tap_ratio=0.5
.param level=0.36
.param slope=6.4k
.param drop=10m

* SUPPLY AND CONTROLS
vdd VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vrst RST 0 0
vhalf HALF 0 {half_select*vdd}

* DUT AND ITS LOADS
* RAMP is held in the middle of its swing, so the current in vramp is I_REF, and the ramp
* capacitor on it gives the ramp's own capacitance in the AC run.
xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
xcap RAMP 0 ramp_cap
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator
vramp RAMP 0 dc 0.2 ac 1

* NOISELESS OUTPUTS
* rnorm is V_TH over I_REF at the operating point, so v(CROSS)/V_TH is the relative change of
* C V_TH / I_REF. tap_ratio is V_PTAT/2 over V_PTAT, so v(TAPS)/V_HALF is the part of the two
* thresholds that is not common.
hsense IREF_SENSE 0 vramp 1
bcross CROSS 0 v = v(VTH) - rnorm * i(vramp)
btaps TAPS 0 v = v(VHALF) - tap_ratio * v(VPTAT)
bcelsius CELSIUS 0 v = temper

* COMPARATOR ALONE
* A second core biases a second comparator whose inputs come from quiet sources, so that its
* noise is the comparator's and its bias line's. vin2 holds the input at the trip point, and
* vstep then pulls it 10 mV below and ramps it through at the ramp's own slope.
xcore2 VDDA 0 EN ENB RST RAMP2 VPTAT2 VHALF2 IBCMP2 VGS2 VGS2 ladrem_core
vramp2 RAMP2 0 0.2
xcmp2 VDDA 0 EN ENB IBCMP2 VTH2 CIN CMP2 comparator
vth2 VTH2 0 {level}
vin2 CTRIP VTH2 dc 0 ac 1
vstep CIN CTRIP pwl(0 0 10n {-drop} 5u {-drop} {5u+2*drop/slope} {drop})

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let iref = i(vramp)
let vptat = v(VPTAT)
let vhalf_node = v(VHALF)
let supply = v(VDDA)
let rnorm_full = vptat / iref
let rnorm_half = vhalf_node / iref
let ratio = vhalf_node / vptat
let celsius = v(CELSIUS)
print iref vptat vhalf_node celsius > noise_op.txt
set vptat_level = $&vptat
set iref_level = $&iref
set vhalf_level = $&vhalf_node
set supply_level = $&supply
let trip_level = supply / 2
set trip_level = $&trip_level
set rnorm_full = $&rnorm_full
set rnorm_half = $&rnorm_half
set ratio = $&ratio

* RAMP CAPACITANCE AND SLOPE
ac lin 1 1k 1k
let cramp = -imag(i(vramp)) / (2 * pi * 1e3)
print cramp > noise_cap.txt
let ramp_slope = $iref_level / cramp
set ramp_slope = $&ramp_slope

* V_PTAT TAP
alterparam rnorm = $rnorm_full
alterparam tap_ratio = $ratio
reset
noise v(VTH) vramp dec 20 1 100meg
setplot previous
wrdata noise_vth_full.txt onoise_spectrum
noise v(CROSS) vramp dec 20 1 100meg
setplot previous
wrdata noise_cross_full.txt onoise_spectrum

* CURRENT AND TAP NODES
noise v(IREF_SENSE) vramp dec 20 1 100meg
setplot previous
wrdata noise_iref.txt onoise_spectrum
noise v(VPTAT) vramp dec 20 1 100meg
setplot previous
wrdata noise_vptat.txt onoise_spectrum
noise v(VHALF) vramp dec 20 1 100meg
setplot previous
wrdata noise_vhalf.txt onoise_spectrum
noise v(TAPS) vramp dec 20 1 100meg
setplot previous
wrdata noise_taps.txt onoise_spectrum

* V_PTAT/2 TAP
alterparam half_select = 1
alterparam rnorm = $rnorm_half
reset
noise v(VTH) vramp dec 20 1 100meg
setplot previous
wrdata noise_vth_half.txt onoise_spectrum
noise v(CROSS) vramp dec 20 1 100meg
setplot previous
wrdata noise_cross_half.txt onoise_spectrum

* COMPARATOR AT EACH THRESHOLD
* Bisection moves vin2 until CMP2 sits at half the supply, where the whole chain is linear,
* and the noise there is referred to vin2. vin2 holds only the offset from VTH2, because a
* printed number keeps six digits and the linear range is under a microvolt wide.
alterparam slope = $ramp_slope
foreach tap full half
  strcmp other $tap full
  if $other = 0
    alterparam level = $vptat_level
  else
    alterparam level = $vhalf_level
  end
  reset
  set low = -0.05
  set high = 0.05
  repeat 45
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vin2 dc = $middle
    op
    let output = v(CMP2)
    if output > $trip_level
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip_output = v(CMP2)
  echo "$tap: offset $middle V, CMP2 at $&trip_output V" >> noise_trip.txt
  noise v(CMP2) vin2 dec 20 1 100meg
  setplot previous
  wrdata noise_comparator_{$tap}.txt inoise_spectrum

  * DELAY ON THE RAMP
  tran 2n 8u
  let crossing = 5u + 10m / $ramp_slope
  meas tran before find v(CMP2) at=4.9u
  meas tran trip_time when v(CMP2)=$trip_level rise=1 td=4.9u
  let delay = trip_time - crossing
  let threshold = $trip_level
  print delay before threshold > noise_delay_{$tap}.txt
end
.endc
.end
