Model and its sweeps
====================

The real-number model (``rtl/ladrem_model.sv``) stands for the analog macro in the full temperature
sweeps, the calibration record and the noise budget, which are too long for transistors. Every
figure here is from the model unless marked as transistors. The transistor figures use the
extracted core with the other blocks from their schematics.

Every record below is of the present design, with the comparator biased by five PTAT units (run
record of the calibration, section "Calibration drift"), the transfer curve and the trim in the
controller, and the co-simulation wrapper that holds the bench's valid node (design notes, Trim).
They were made by ``make model-sweep calibration-record model-noise`` and then ``make -j3
convert-points trim-points datasheet-data``. The model's leakage block compares a core whose ramp
is held at 0 V with one whose ramp is held at V_PTAT; it no longer takes IBCMP as a copy of I_REF.

Fitting
-------

Each run fits the model at its own corner from block benches of the extracted core and the
schematic leaves, written and run by ``ladrem/model.py``:

* a DC temperature sweep of the core from -40 to 120 C in 5 C steps, with the comparator and
  tap_select as loads and I_REF into a source at 0.2 V, gives V_PTAT, the tap ratio and I_REF as
  fifth-order polynomials in T - 27 C;
* the switch leakage at 80 and 120 C, with RAMP and IBCMP held at V_PTAT, gives LEAK_120 and
  LEAK_DOUBLE;
* the ramp with its core, capacitor and comparator input at -40, 27 and 120 C gives C_RAMP and
  BEND, with a start time of its own for each ramp;
* the comparator's DC trip at both taps, found by bisection with RAMP driven through 1 kOhm, gives
  OFFSET;
* a calibration pair of the whole macro at -40, 27 and 120 C, on the ramp capacitor and on two of
  them (half the slope), gives the comparator's delay from RAMP passing VTH plus OFFSET to EN
  falling, the taps' rise over their DC values (DRAG) and the time from SEN falling to the ramp
  (START_DELAY).

The controller and the model are then compiled by Verilator with the fitted parameters as ``-G``
overrides and driven by ``tb/model_top.sv`` through the convert bench's sequence.

Fitted parameters
-----------------

From the fits of ``make model-sweep`` at each corner (runs/model_sweep.log); the calibration
record and the noise record fitted the same values. The model's defaults in ``rtl/ladrem_model.sv``
are the tt column of the fit before the comparator's bias changed, and every run overrides them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - IREF_0 (nA)
     - 210.714
     - 189.313
     - 242.123
   * - IREF_1 (1/K)
     - 549.07e-6
     - 530.955e-6
     - 571.144e-6
   * - IREF_2 (1/K²)
     - -709.553e-9
     - -758.998e-9
     - -611.346e-9
   * - IREF_3 (1/K³)
     - -6.59077e-9
     - -6.8883e-9
     - -6.08585e-9
   * - IREF_4 (1/K⁴)
     - 30.5545e-12
     - 29.5414e-12
     - 29.3323e-12
   * - IREF_5 (1/K⁵)
     - 681.825e-15
     - 769.659e-15
     - 582.819e-15
   * - VPTAT_0 (V)
     - 0.367896
     - 0.366272
     - 0.370090
   * - VPTAT_1 (1/K)
     - 3.23065e-3
     - 3.24696e-3
     - 3.21275e-3
   * - VPTAT_2 (1/K²)
     - 964.091e-9
     - 898.571e-9
     - 1.09946e-6
   * - VPTAT_3 (1/K³)
     - -9.12105e-9
     - -9.8078e-9
     - -8.12544e-9
   * - VPTAT_4 (1/K⁴)
     - 41.76e-12
     - 40.988e-12
     - 39.1117e-12
   * - VPTAT_5 (1/K⁵)
     - 1.05209e-12
     - 1.19711e-12
     - 887.691e-15
   * - HALF_RATIO
     - 0.500001
     - 0.500001
     - 0.500001
   * - DRAG (ns)
     - 33.82
     - 36.93
     - 30.12
   * - C_RAMP (pF)
     - 26.067
     - 29.304
     - 23.011
   * - BEND (1/V)
     - -10.6e-6
     - -187.9e-6
     - 168.3e-6
   * - LEAK_120 (pA)
     - 41.98
     - 37.95
     - 49.69
   * - LEAK_DOUBLE (K)
     - 20.49
     - 20.75
     - 20.14
   * - START_DELAY (ns)
     - 8.66
     - 11.62
     - 7.13
   * - OFFSET (mV)
     - 0.269
     - 0.175
     - 0.418
   * - DELAY_0 (ns)
     - 117.02
     - 140.66
     - 96.01
   * - DELAY_VTH (ns/V)
     - -5.77
     - -4.73
     - -4.78
   * - DELAY_TEMP (ns/K)
     - -0.0558
     - -0.1099
     - -0.0303
   * - OVERDRIVE (mV)
     - 0.351
     - 0.414
     - 0.240
   * - OVERDRIVE_TEMP (1/K)
     - 3.71e-3
     - 2.92e-3
     - 5.67e-3

The worst residuals of the fits are 146 ppm of V_PTAT and 117 ppm of I_REF (slow), 9.7 ns on the
ramps (slow), 6.5 uV on the drag (fast) and 3.8 ns on the comparator's twelve delays (slow). The
delays at the two taps on the nominal ramp agree within 1.0 ns at -40 and 27 C and differ by up to
1.7 ns at 120 C.

Agreement with the transistors
------------------------------

The model bench runs the convert bench's circuit with the controller in d_cosim at the corner and
the model through the same sequence (reset, calibration, start at 180 us). The row
model_agreement holds the code difference at tt. The analog error is the calibrated error before
quantisation, from the three pulse widths and the crossing count. From ``signoff run`` in CI on a
clean clone, at each corner's own temperature:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (27 C)
     - slow (-40 C)
     - fast (120 C)
   * - code_difference_lsb (row at tt, ±2)
     - -1
     - 0
     - 0
   * - model code / transistor code (counts)
     - 910 / 911
     - 930 / 930
     - 880 / 880
   * - model offset / transistor offset (counts)
     - 6.0 / 5.5
     - 6.0 / 6.0
     - 4.5 / 4.5
   * - analog error, model / transistors (LSB)
     - -0.22 / -0.27
     - -0.27 / -0.24
     - -0.17 / -0.31

At tt the model's V_PTAT/2 pulse ends past a half-count edge that the transistors' does not reach,
so its offset is half a count higher and its code a count lower.

The calibration record calibrates and converts at -40, 27 and 120 C, which matches the transistor
points of ``make convert-points`` (each a convert run calibrated at its own temperature):

.. list-table::
   :header-rows: 1

   * - Point
     - code, model / transistors (counts)
     - offset d, model / transistors (counts)
     - crossing, model less transistors (counts)
     - analog error, model / transistors (LSB)
   * - tt, -40 C
     - 748 / 749
     - 5.5 / 5.0
     - -0.11
     - -0.21 / -0.19
   * - tt, 27 C
     - 910 / 911
     - 6.0 / 5.5
     - -0.07
     - -0.22 / -0.27
   * - tt, 120 C
     - 1141 / 1141
     - 6.0 / 6.0
     - +0.07
     - -0.23 / -0.38
   * - slow, -40 C
     - 930 / 930
     - 6.0 / 6.0
     - -0.14
     - -0.27 / -0.24
   * - slow, 27 C
     - 1135 / 1135
     - 6.0 / 6.0
     - -0.09
     - -0.29 / -0.34
   * - slow, 120 C
     - 1426 / 1426
     - 6.5 / 6.5
     - +0.04
     - -0.31 / -0.50
   * - fast, -40 C
     - 581 / 580
     - 4.0 / 5.0
     - -0.08
     - -0.16 / -0.17
   * - fast, 27 C
     - 704 / 704
     - 4.5 / 4.5
     - -0.04
     - -0.17 / -0.23
   * - fast, 120 C
     - 880 / 880
     - 4.5 / 4.5
     - +0.09
     - -0.17 / -0.31

The codes differ by at most one count, where the offset falls on the other side of a half-count
edge, the crossings by at most 0.14 count and the analog errors by at most 0.19 LSB (slow,
120 C). At 120 C the transistors' analog error is 0.14 to 0.19 LSB more negative than the
model's at every corner: the model's leakage and delay terms do not carry all of the hot end.

Sweeps
------

``make model-sweep`` calibrates at 27 C and converts from -40 to 120 C in 1 C steps. The error is
the code less the model's own crossing count, the real-valued crossing of V_PTAT (with its drag)
from SEN falling, times 20 MHz. The same run applies the one-point trim at 27 C (gain word from
the reading at 27 C, as ``ladrem.trim`` computes it) and gives the trimmed error against the
temperature.

``make calibration-record`` calibrates at -40, 27 and 120 C and converts over the same sweep. The
worst error over every calibration and conversion temperature is the model's drift budget. The
project row calibration_drift adds one count to the analog error of its three-point transistor
record, so the analog column compares with it directly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - sweep, worst code error (LSB)
     - -1.18 at -35 C
     - -0.35 at -10 C
     - -0.38 at -33 C
   * - sweep, worst analog error (LSB)
     - -0.30 at -40 C
     - -0.32 at -40 C
     - -0.25 at -40 C
   * - sweep, mean code error (LSB)
     - -0.83
     - -0.09
     - -0.06
   * - trim at 27 C: gain word, offset word
     - 69, 0
     - -13414, 54
     - 20420, -82
   * - trimmed error, worst (C)
     - 0.375 at 113 C
     - 0.688 at 120 C
     - -0.375 at 76 C
   * - drift budget, code (LSB)
     - -1.18 (cal. 27, at -35 C)
     - -0.85 (cal. 120, at -10 C)
     - +0.76 (cal. -40, at 100 C)
   * - drift budget, analog (LSB)
     - -0.41 (cal. 120, at -40 C)
     - -0.39 (cal. 120, at -40 C)
     - -0.36 (cal. 120, at -40 C)
   * - offset d at -40 / 27 / 120 C (counts)
     - 5.5 / 6.0 / 6.0
     - 6.0 / 6.0 / 6.5
     - 4.0 / 4.5 / 4.5

At tt the model's offset at 27 C is 6.0 counts against the transistors' 5.5, so its codes sit half a
count or more below the transistors' over the whole sweep, and the worst code error is quantisation on top of that. The
worst analog drift sits at the calibration at 120 C and conversion at -40 C at every corner, as in
the transistor record. With the row's one count of quantisation it reads -1.41, -1.39 and -1.36
LSB, against -1.52, -1.53 and -1.47 LSB from the transistors (calibration_drift row, drift
bench), so the model agrees that the row is met and is about 0.1 LSB kinder at the hot end, as
above.

Noise budget
------------

``make model-noise`` repeats reset, calibration and one conversion 500 times at the corner's
temperature, with a crossing noise drawn for each conversion (fixed seed 1). Its sigma is a third
of the noise bench's one-pair three sigma of d (3.84, 4.04 and 3.40 LSB at tt, slow and fast, run
record "Calibration noise", attempt 3) over sqrt(5), so that d = 2 N_half - N_full spreads as that
estimate says when the conversions are independent. Noise that is common to the two calibration
conversions is therefore not represented.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - crossing noise sigma (LSB)
     - 0.572
     - 0.602
     - 0.507
   * - three sigma of d (LSB)
     - 3.93
     - 4.13
     - 3.52
   * - three sigma of the calibrated code (LSB)
     - 4.24
     - 4.45
     - 3.80
   * - mean code error (LSB)
     - -0.32
     - -0.34
     - -0.23
   * - worst code error of 500 (LSB)
     - -4.10
     - -4.92
     - -4.35

The spread of d reproduces the estimate within sampling (2% to 4% above it), and the code spreads
by about sqrt(6/5) times as much, since each code carries its own conversion's noise beside that
of d.

Files
-----

Every CSV file names its origin in its first line. The records of the model and the transistor
points have the columns corner, calibrated_at_c, temperature_c, code_counts, offset_counts,
crossing_counts, error_lsb, analog_error_lsb, gain_word, offset_word and reading_c (the
controller's temperature output in C with those words).

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``model_sweep_{tt,slow,fast}.csv``
     - model, calibrated at 27 C and trimmed there, -40 to 120 C
   * - ``calibration_record_{tt,slow,fast}.csv``
     - model, calibrated at -40, 27 and 120 C, each over -40 to 120 C
   * - ``model_noise_{tt,slow,fast}.csv``
     - model, 500 calibrations and conversions at the corner's temperature with crossing noise
   * - ``convert_points.csv``
     - transistors, the convert bench at -40, 27 and 120 C at each corner, untrimmed
   * - ``trim_points.csv``
     - transistors, the trim_points bench at each corner: the words from a conversion at 27 C and
       the trimmed errors at -40 and 120 C
   * - ``trim_mismatch_errors.csv``, ``mismatch_readings.csv``
     - the 30 fixed-seed samples of the trim_mismatch and mismatch benches at tt
   * - ``model_sweep.log``, ``calibration_record.log``, ``model_noise.log``, ``convert_points.log``,
       ``trim_points.log``
     - signoff's output and every figure of each corner

Commands
--------

.. code-block:: sh

   make model-sweep calibration-record model-noise
   make -j3 convert-points trim-points datasheet-data
   make datasheet-plots

The three model targets took 18 minutes together, two corners at a time. The second line took
about 11 minutes. Its trim_mismatch run misses its rows, as the pending list says, and the first
try of this line stopped there before writing ``trim_mismatch_errors.csv``; the target now goes on
past the row's status and writes the record from the samples' figures.

Earlier runs met two faults in the targets. The first run of ``convert-points`` stopped in
``ladrem.points``, which looked for the run folder ``tt_temp_-40`` where signoff writes
``tt_temp_-40.0``. The record logs of that run held signoff's summary lines only, and each
corner's figures are now appended from its command log by the targets themselves. In the first
remake on the present design, the convert bench at fast, -40 and 120 C found no valid strobe
(design notes, Trim); the co-simulation wrapper now holds the bench's valid node, and all nine
points ran.

The model bench takes about 6 minutes of one CPU at a corner (DC sweep, trip, the six calibration
pairs, the transistor conversion), and each record target fits again at every corner.
