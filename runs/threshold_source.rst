Threshold source
================

tap_select puts V_PTAT or the mid-tap V_PTAT/2 of R_PTAT onto VTH through a transmission gate, with
a MIM filter on VTH. R_PTAT is 22 units of res_high_po_0p69 (W = 0.69 um, L = 100 um, about
1.04 MOhm) fed from a mirror current, so VTH sees all of R_PTAT at the V_PTAT tap and its lower
half at the mid-tap. Two project rows of the drawn leaves depend on that source:

* delay_difference (comparator_delay bench): the comparator's delay at VTH = V_PTAT less its delay
  at V_PTAT/2, each taken from RAMP's crossing of the threshold as it stood before the ramp, within
  ±2.5 ns.
* vth_settling (tap_select bench): VTH within 40 uV of its final value within 10 us of HALF
  toggling.

Attempt 1
---------

Attempt 1 is the drawn tap (1 pF filter, a 22.21 um square cap_mim_m3_1, 26.07 by 40.66 um) and the
drawn comparator as merged.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - Netlist
   * - delay_difference (ns)
     - 13.12
     - 15.52
     - 10.57
     - extracted comparator
   * - vth_settling (us)
     - 9.67
     - 11.65
     - 7.93
     - extracted tap
   * - calibration, error_lsb (LSB)
     - -1.27
     - -1.24
     - -1.31
     - extracted leaves
   * - calibration_drift (LSB)
     -
     - -1.53
     -
     - extracted leaves
   * - calibration_noise_averaged (LSB)
     - 0.120
     -
     -
     - extracted leaves
   * - calibration_noise (LSB)
     - 3.84
     -
     -
     - extracted leaves

The delay difference was put down to the pair's kick into VTH after the crossing, which recovers
through R_PTAT at one tap and through half of it at the other. The settling time is R_PTAT times
the filter, about nine time constants for the 0.15 to 0.25 V step.

Attempt 2
---------

Cause
~~~~~

We added measures to a scratch copy of the comparator_delay bench (with the tap drawn, below):
VTH at the moment RAMP passes the pre-ramp threshold, and the delay from RAMP meeting VTH as it
stands at that moment. Note that a ``meas`` result named like a node (vth_full against VTH_FULL)
shadows the node in later expressions, so the scratch measures use other names.

.. list-table::
   :header-rows: 1

   * - Tap (tt, extracted)
     - VTH rise at the V_PTAT tap (uV)
     - VTH rise at the mid-tap (uV)
     - delay from the live crossing, V_PTAT less V_PTAT/2 (ns)
     - difference_ns
   * - as merged, 1 pF
     - 207.7
     - 100.1
     - -0.27
     - 13.35
   * - series resistor, 0.7 pF (variant A)
     - 202.9
     - 207.0
     - 0.05
     - -0.46
   * - 0.7 pF alone (variant B)
     - 202.5
     - 97.6
     - -0.43
     - 12.80

The comparator's own delay is the same at both thresholds. What differs is a drag of VTH during the
ramp: the tail follows RAMP and pushes a displacement current through the VTH device's gate into
the tap's source resistance, so the threshold has risen by that current times R when RAMP reaches
it. The row counts this rise as delay (26 ns at the V_PTAT tap at tt, 13 ns at the mid-tap).

The drag is in the ratio 2:1 because the source resistances are. Both thresholds then move in
proportion, the crossings stay in the ratio 2:1, and d = 2 N_half - N_full removes the drag along
with the delay. The calibration row's reference is the crossing of RAMP with the core's V_PTAT
during the conversion, which carries the same drag, so the calibrated code meets the reference.
In the whole circuit (convert bench, tt, extracted leaves) the delay from RAMP meeting the core's
tap to EN falling is 294.31 ns at V_PTAT/2 and 294.04 ns at V_PTAT with the tap as merged, so
twice their difference is -0.011 count.

Variant A: series resistor at the mid-tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VHALF path got R_PTAT's lower half in series: 22 units of res_high_po_0p69 at L = 50 um (the
same device and width as R_PTAT, half the length so that the row fits the cell's height), drawn in
one row with two dummies at each end and nothing over the bodies but their own leads. It carries no
DC current. With equal source resistance the settling at the mid-tap slows to that of the V_PTAT
tap, so the filter went down to 0.7 pF (18.5 um square) to bring vth_settling under 10 us. The cell
grew to 29.50 by 99.25 um, with VPTAT, VHALF and VTH on the right edge at y = 91.60, 90.90 and
89.50 um and HALF on the left edge at y = 93.70 um.

Equal drags at both taps meet delay_difference, but d now takes up the drag of the V_PTAT/2
conversion twice and removes from the code a drag that the reference still holds. In the whole
circuit at tt the delay from RAMP meeting the core's tap to EN falling became 306.12 ns at V_PTAT/2
and 293.24 ns at V_PTAT, -0.515 count of calibrated error, and every corner of the convert bench
moved by about half a count. The drift bench then failed at slow.

Variant B: smaller filter alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap keeps its circuit and the filter goes down to 0.7 pF (cap_mim_m3_1, 18.5 um square). The
full toggle, through all of R_PTAT, sets vth_settling, and the smaller filter brings it under
10 us at slow with 1.6 us to spare. The drag is quasi-static (the ramp is much longer than the
tap's time constant), so the filter does not change it, and the calibration stays as it was. The
cell is 22.36 by 36.95 um. VPTAT, VHALF and VTH are on the right edge at y = 29.30, 28.60 and
27.90 um, HALF is on the left edge at y = 31.40 um, and the rails are where they were (VSSA on
metal3 along the bottom edge, VDDA on metal1 along the top edge).

A smaller filter passes more of R_PTAT's thermal noise. The threshold part of the one-pair
calibration noise rises from 0.649 to 0.705 LSB at tt, which adds 0.003 LSB to the averaged figure.

Bench
~~~~~

The comparator_delay bench now instantiates the drawn tap_select for each conversion, with HALF
through a kit buffer, and tap_select is listed in the comparator's configuration with its layout
and ``parasitics = "c"``. R_PTAT in the bench is 22 res_high_po units with the mid-tap after the
eleventh. I_V is copied from a replica string held at vptat_27 times T/300.15 K, so that V_PTAT
stays proportional to absolute temperature at every resistor corner, as the core makes it. The
row and its limit are unchanged. With the tap as merged, the new bench gives 13.35, 17.37 and
9.46 ns at tt, slow and fast (extracted comparator and tap). The rise at slow over attempt 1 comes
from the resistors, because the kit's R_PTAT at the high corner and -40 C is about 10% above the fixed 1.036 MOhm of the old bench, and the drag grows with it.

The tap_select bench already fed the tap from a 22-unit res_high_po string and was not changed.

Runs
~~~~

.. code-block:: sh

   make all
   make tap_select-signoff
   make comparator-signoff
   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/tapb-convert-tt -j 1
   signoff sim signoff/ladrem.toml convert --corner slow --out build/signoff/tapb-convert-slow -j 1
   signoff sim signoff/ladrem.toml convert --corner fast --out build/signoff/tapb-convert-fast -j 1
   signoff sim signoff/ladrem.toml drift --corner slow --out build/signoff/tapb-drift-slow -j 1
   signoff sim signoff/ladrem.toml noise --corner tt --out build/signoff/tapb-noise-tt -j 1

Variant A ran through the same commands before it was withdrawn (output folders tap-convert-tt and
so on). The tap as merged was run again for comparison from a scratch copy of the project's
configuration under build/, not committed, whose tap_select cell points at the merged schematic
and layout (convert at tt, drift at slow, noise at tt), and from a scratch copy of the comparator's
configuration for the new comparator_delay bench. In every convert, drift and noise run the project's
leaves are extracted with capacitance. The kit buffers on SEN, HALF and CLR come from the kit's
netlist, so signoff labels the convert and drift figures "schematic".

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Tap
     - tt
     - slow
     - fast
     - Netlist
   * - delay_difference (±2.5 ns)
     - as merged, new bench
     - 13.35
     - 17.37
     - 9.46
     - extracted comparator and tap
   * -
     - variant A
     - -0.46
     - 0.66
     - -2.05
     - extracted comparator and tap
   * -
     - variant B
     - 12.80
     - 16.69
     - 8.96
     - extracted comparator and tap
   * - vth_settling (10 us)
     - variant A
     - 7.23
     - 8.74
     - 5.91
     - extracted tap
   * -
     - variant B
     - 6.94
     - 8.38
     - 5.68
     - extracted tap
   * - calibration, error_lsb (±2 LSB)
     - as merged
     - -1.267
     -
     -
     - extracted leaves
   * -
     - variant A
     - -1.808
     - -1.857
     - -1.792
     - extracted leaves
   * -
     - variant B
     - -1.276
     - -1.236
     - -1.327
     - extracted leaves
   * - calibration_drift (±2 LSB)
     - as merged
     -
     - -1.746
     -
     - extracted leaves
   * -
     - variant A
     -
     - -2.380
     -
     - extracted leaves
   * -
     - variant B
     -
     - -1.756
     -
     - extracted leaves
   * - calibration_noise_averaged (0.25 LSB)
     - as merged
     - 0.1020
     -
     -
     - extracted leaves
   * -
     - variant A
     - 0.1037
     -
     -
     - extracted leaves
   * -
     - variant B
     - 0.1049
     -
     -
     - extracted leaves
   * - calibration_noise (0.25 LSB, open)
     - as merged
     - 3.285
     -
     -
     - extracted leaves
   * -
     - variant A
     - 3.349
     -
     -
     - extracted leaves
   * -
     - variant B
     - 3.388
     -
     -
     - extracted leaves

The drift and noise figures of the tap as merged differ from those quoted under attempt 1 (-1.53
and 3.84 LSB). The runs here are of the present project with only the tap changed, so the
comparisons within the table hold.

DRC and LVS of the comparator and the tap are clean for both variants, and the comparator's planted
fault is still caught by LVS.

The macro's top cell was built with variant B as it stands (``make top-signoff``). Its
top_calibration row reads -1.259, -1.222 and -1.310 LSB at tt, slow and fast (extracted top). Its
DRC (a metal4 island under 0.24 um² at 183.0, 58.3 um) and LVS (a device at 381.26, 79.875 um
joined to its net only through the substrate) fail, and they fail in the same places with the tap
as merged, so neither comes from the tap.

Verdict
~~~~~~~

Variant A is not taken. It meets delay_difference and vth_settling but moves the calibrated code
off the crossing by about half a count at every corner and fails calibration_drift at slow.

Variant B is taken. vth_settling is met at every corner, and every row that was met stays met.
delay_difference stays missed. The row measures from the threshold as it stood before the ramp, so
it counts the drag that the calibration removes. Measured from RAMP meeting VTH as it stands, the
difference is -0.43, 1.01 and -2.26 ns at tt, slow and fast (variant B, extracted). No tap that
meets the row as written keeps the calibration on its reference, because the drag current must
return through R_PTAT and so always moves the reference crossing. Meeting the row needs a smaller
drag, which lies in the comparator's input stage, or a row taken from the live crossing.
