Model and its sweeps
====================

The real-number model (``rtl/ladrem_model.sv``) stands for the analog macro in the full temperature
sweeps, the calibration record and the noise budget, which are too long for transistors. Every
figure here is from the model unless marked as transistors. The transistor figures use the
extracted core with the other blocks from their schematics.

Every record below was made with the comparator biased by three PTAT and two CTAT units, before
the third attempt at the drift row made that bias five PTAT units (run record of the calibration,
section "Calibration drift"). That change moves the comparator's delay but not the crossing, and
the records have not been remade since. The model bench itself fits the present design at every
run, and its leakage block no longer takes IBCMP as a copy of I_REF: it compares a core whose
ramp is held at 0 V with one whose ramp is held at V_PTAT.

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

From ``signoff sim signoff/ladrem.toml model --corner X``. The model's defaults are the tt column.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - IREF_0 (nA)
     - 210.713
     - 189.313
     - 242.119
   * - IREF_1 (1/K)
     - 549.07e-6
     - 530.955e-6
     - 571.144e-6
   * - IREF_2 (1/K²)
     - -709.553e-9
     - -758.998e-9
     - -611.345e-9
   * - IREF_3 (1/K³)
     - -6.59078e-9
     - -6.8883e-9
     - -6.08586e-9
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
     - -9.12106e-9
     - -9.8078e-9
     - -8.12544e-9
   * - VPTAT_4 (1/K⁴)
     - 41.76e-12
     - 40.9879e-12
     - 39.1117e-12
   * - VPTAT_5 (1/K⁵)
     - 1.05209e-12
     - 1.19711e-12
     - 887.692e-15
   * - HALF_RATIO
     - 0.500001
     - 0.500001
     - 0.500001
   * - DRAG (ns)
     - 33.60
     - 36.74
     - 29.91
   * - C_RAMP (pF)
     - 26.067
     - 29.305
     - 23.011
   * - BEND (1/V)
     - -41.3e-6
     - -177.0e-6
     - 90.6e-6
   * - LEAK_120 (pA)
     - 37.63
     - 33.41
     - 45.45
   * - LEAK_DOUBLE (K)
     - 14.23
     - 13.88
     - 14.80
   * - START_DELAY (ns)
     - 7.98
     - 10.07
     - 6.69
   * - OFFSET (mV)
     - 0.269
     - 0.175
     - 0.415
   * - DELAY_0 (ns)
     - 118.61
     - 141.51
     - 98.02
   * - DELAY_VTH (ns/V)
     - -5.39
     - -4.41
     - -4.45
   * - DELAY_TEMP (ns/K)
     - 0.0832
     - 0.0610
     - 0.0827
   * - OVERDRIVE (mV)
     - 0.356
     - 0.416
     - 0.250
   * - OVERDRIVE_TEMP (1/K)
     - 4.80e-3
     - 3.81e-3
     - 7.07e-3

The worst residuals of the fits are 146 ppm of V_PTAT and 117 ppm of I_REF (slow, both at
120 C), 9.6 ns on the ramps (slow), 7.9 uV on the drag and 1.9 ns on the comparator's twelve
delays (slow). The delays at the two taps agree within 1 ns on the nominal ramp except at 120 C,
where they differ by up to 1.5 ns.

Agreement with the transistors
------------------------------

The model bench runs the convert bench's circuit with the controller in d_cosim at the corner and
the model through the same sequence (reset, calibration, start at 180 us). The row
model_agreement holds the code difference at tt. The analog error is the calibrated error before
quantisation, from the three pulse widths and the crossing count.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - code_difference_lsb (row at tt, ±2)
     - 0
     - +1
     - 0
   * - model code / transistor code (counts)
     - 911 / 911
     - 930 / 929
     - 879 / 879
   * - model offset / transistor offset (counts)
     - 5.5 / 5.5
     - 5.5 / 6.5
     - 5.5 / 5.5
   * - crossing, model less transistors (counts)
     - -0.07
     - -0.17
     - +0.11
   * - analog error, model / transistors (LSB)
     - -0.20 / -0.25
     - -0.24 / -0.22
     - -0.17 / -0.27

At slow the transistor's V_PTAT/2 pulse ends 0.002 count past a half-count edge, 0.11 count later
than the model's, so its offset is a count higher and its code a count lower. The analog errors
agree within 0.11 LSB.

The calibration record below also calibrates and converts at -40, 27 and 120 C, which matches
the transistor points of ``make convert-points`` (each a convert run calibrated at its own
temperature). Over those nine points the codes differ by at most one count (tt and slow at -40 C
+1, fast at -40 and 27 C -1), the crossings by at most 0.17 count and the analog errors by at most
0.13 LSB (slow, 120 C).

Sweeps
------

``make model-sweep`` calibrates at 27 C and converts from -40 to 120 C in 1 C steps. The error is
the code less the model's own crossing count, the real-valued crossing of V_PTAT (with its drag)
from SEN falling, times 20 MHz.

``make calibration-record`` calibrates at -40, 27 and 120 C and converts over the same sweep. The
worst error over every calibration and conversion temperature is the model's drift budget. The
project row calibration_drift adds one count to the analog error of its three-point transistor
record (-1.09, -1.15 and -0.93 LSB before that count at tt, slow and fast, in the pending list),
so the analog column compares with it directly.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - sweep, worst code error (LSB)
     - -0.84 at -37 C
     - -0.63 at -35 C
     - +0.58 at 118 C
   * - sweep, worst analog error (LSB)
     - -0.54 at -40 C
     - -0.60 at -40 C
     - -0.45 at -40 C
   * - sweep, mean code error (LSB)
     - -0.27
     - -0.01
     - +0.04
   * - drift budget, code (LSB)
     - +1.33 (cal. -40, at 116 C)
     - -1.13 (cal. 120, at -35 C)
     - -1.52 (cal. 120, at -37 C)
   * - drift budget, analog (LSB)
     - -1.00 (cal. 120, at -40 C)
     - -1.09 (cal. 120, at -40 C)
     - -0.84 (cal. 120, at -40 C)
   * - offset d at -40 / 27 / 120 C (counts)
     - 4.5 / 5.5 / 5.5
     - 5.5 / 6.0 / 6.5
     - 4.5 / 4.5 / 5.5

The worst analog drift sits at the calibration at 120 C and conversion at -40 C at every corner, as
in the transistor record, and is within 0.09 LSB of it. With the row's one count of
quantisation it reads -2.00, -2.09 and -1.84 LSB, so the model agrees that calibration_drift
misses at tt and slow.

Noise budget
------------

``make model-noise`` repeats reset, calibration and one conversion 500 times at the corner's
temperature, with a crossing noise drawn for each conversion (fixed seed 1). Its sigma is a third
of the noise bench's three-sigma of d (3.87, 4.03 and 3.47 LSB at tt, slow and fast, run record
"Calibration noise", attempt 2) over sqrt(5), so that d = 2 N_half - N_full spreads as that
estimate says when the conversions are independent. Noise that is common to the two calibration
conversions is therefore not represented.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - crossing noise sigma (LSB)
     - 0.577
     - 0.601
     - 0.517
   * - three sigma of d (LSB)
     - 3.99
     - 4.15
     - 3.67
   * - three sigma of the calibrated code (LSB)
     - 4.32
     - 4.47
     - 3.98
   * - mean code error (LSB)
     - -0.29
     - -0.28
     - -0.26
   * - worst code error of 500 (LSB)
     - -4.08
     - -4.89
     - -3.82

The spread of d reproduces the estimate within sampling, and the code spreads by about
sqrt(6/5) times as much, since each code carries its own conversion's noise beside that of d.

Files
-----

Every CSV file names its origin in its first line and has the columns corner, calibrated_at_c,
temperature_c, code_counts, offset_counts, crossing_counts, error_lsb and analog_error_lsb.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``model_sweep_{tt,slow,fast}.csv``
     - model, calibrated at 27 C, -40 to 120 C
   * - ``calibration_record_{tt,slow,fast}.csv``
     - model, calibrated at -40, 27 and 120 C, each over -40 to 120 C
   * - ``model_noise_{tt,slow,fast}.csv``
     - model, 500 calibrations and conversions at the corner's temperature with crossing noise
   * - ``convert_points.csv``
     - transistors, the convert bench at -40, 27 and 120 C at each corner
   * - ``model_sweep.log``, ``calibration_record.log``, ``model_noise.log``, ``convert_points.log``
     - signoff's output and every figure of each corner

Commands
--------

.. code-block:: sh

   signoff sim signoff/ladrem.toml model --corner tt --out build/signoff/model-model -j 1
   signoff sim signoff/ladrem.toml model --corner slow --out build/signoff/model-model-slow -j 1
   signoff sim signoff/ladrem.toml model --corner fast --out build/signoff/model-model-fast -j 1
   make model-sweep calibration-record model-noise convert-points

The first run of ``convert-points`` stopped in ``ladrem.points``, which looked for the run folder
``tt_temp_-40`` where signoff writes ``tt_temp_-40.0``. After the fix, ``python3 -m ladrem.points``
wrote ``convert_points.csv`` from that run's folders. The record logs of that run held signoff's
summary lines only, and each corner's figures were appended from its command log by the loop that
the targets now run themselves.

The model bench takes 6 minutes of one CPU at tt (DC sweep 45 s, trip 49 s, the six calibration
pairs 3 minutes, the transistor conversion 37 s). Each record target fits again at every corner,
and the four targets took 30 minutes with two corners at a time.
