Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow: slow and cold, fast and hot at the low supply, and the passives against the
transistors at both temperature ends. Every run uses the extracted core and the other blocks from
their schematics, with the project's configuration and the corners of runs/crossings.toml.

Commands
--------

``make crossings`` runs the three lines below and keeps their logs under build/crossings/.

.. code-block:: sh

   signoff sim runs/crossings.toml startup ctat_loop linearity ramp resolution convert \
     --corner slow --samples 0 -j 4 --out build/crossings/slow_cold
   signoff sim runs/crossings.toml startup ctat_loop linearity ramp resolution convert \
     --corner fast --at vdd=1.62 --samples 0 -j 4 --out build/crossings/fast_hot_low
   signoff sim runs/crossings.toml startup ctat_loop linearity ramp resolution convert \
     --corner ss_passives_low,ff_passives_high --at temp=-40,120 --samples 0 -j 4 \
     --out build/crossings/passives

The corner slow is ss, 1.62 V, -40 C with res and cap high, and fast at 1.62 V is ff, 120 C with
res and cap low. ss_passives_low is ss at 1.62 V with res and cap low, and ff_passives_high is ff
at 1.98 V with res and cap high. The linearity and resolution benches sweep or set their own
temperatures, so their figures repeat at both ends of a passives corner. The startup bench always
ramps its supply at -40 C, and the temperature of the command line applies to its EN cycling.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - slow, cold
     - fast, hot, 1.62 V
     - ss, passives low, -40 C
     - ss, passives low, 120 C
     - ff, passives high, -40 C
     - ff, passives high, 120 C
   * - calibrated error, LSB (convert)
     - -1.22
     - -1.31
     - -1.18
     - -1.30
     - -1.15
     - -1.26
   * - raw error, LSB (convert)
     - 5.44
     - 4.67
     - 4.08
     - 4.66
     - 5.55
     - 6.48
   * - code, counts (convert)
     - 929
     - 879
     - 546
     - 830
     - 988
     - 1510
   * - ramp start, mV (convert)
     - -0.025
     - -0.050
     - -0.037
     - -0.054
     - -0.004
     - -0.013
   * - active current, uA (convert)
     - 2.72
     - 4.10
     - 3.51
     - 4.22
     - 3.24
     - 3.44
   * - idle current, nA (convert)
     - 0.45
     - 5.18
     - 0.36
     - 1.71
     - 0.49
     - 5.75
   * - nonlinearity, C (linearity)
     - 0.726
     - 0.613
     - 0.776
     - 0.776
     - 0.653
     - 0.653
   * - V_PTAT at 120 C, V (linearity)
     - 0.4811
     - 0.4850
     - 0.4857
     - 0.4857
     - 0.4807
     - 0.4807
   * - resolution, C/LSB (resolution)
     - 0.322
     - **0.534**
     - **0.563**
     - **0.563**
     - 0.305
     - 0.305
   * - switch leakage, % of I_REF (ramp)
     - 0.0007
     - 0.0180
     - 0.0005
     - 0.0125
     - 0.0007
     - 0.0243
   * - PTAT settling after the supply ramp, us (startup)
     - 16.95
     - 16.11
     - 16.22
     - 15.01
     - 13.42
     - 10.44
   * - wake-up from EN, us (startup)
     - 13.02
     - 14.29
     - 14.08
     - 15.12
     - 16.29
     - 13.12
   * - CTAT loop phase margin, deg (ctat_loop)
     - 85.1
     - 81.2
     - 86.6
     - 81.6
     - 84.8
     - 81.9

Every block works at every crossing, and every row that holds at all corners is met there:
calibration within -1.31 LSB against 2, nonlinearity at most 0.776 C against 1.5, V_PTAT at most
0.4857 V against 0.5, leakage at most 0.024% against 0.1%, start-up at most 16.95 us against 20 us
and phase margin at least 81.2 deg against 60 deg.

Findings
--------

* **The convert bench ended before the idle window at ff with the passives high, 120 C.** The
  pulse is 75.8 us there, so the two calibration conversions end near 155 us and the measured
  conversion near 256 us, and the run of 275 us left 14 us of idle time against the 15 us that the
  measurement needs. start now rises at 180 us and the run lasts 300 us. The figures in that column
  come from a second run with the new timing (``signoff sim runs/crossings.toml convert --corner
  ff_passives_high --at temp=120 --samples 0 --out build/crossings/passives_hot``).
* **The resolution is coarser than 0.5 C/LSB where the RC product is low.** The resolution row
  holds at typical only, where it is 0.406 C/LSB (resolution bench, tt, extracted core). The slope
  of the width goes as C_RAMP·R, because V_PTAT is a resistor ratio while I_REF scales as 1/R. With
  res and cap low that product is 0.77 of typical, so the LSB is 0.563 C at ss and 0.534 C at ff
  with res and cap low and the supply at 1.62 V. The case stays listed in signoff/pending
  (crossing_resolution) rather than mended. Meeting 0.5 C/LSB there would take about 30 pF of
  ramp capacitor, 15% more energy and conversion time for every part, for a figure that the
  specification holds at typical.
* Energy is 652 pJ at ff with the passives high, 120 C, against the stretch 200 pJ. The stretch row
  holds at typical only and is already listed as missed there.
