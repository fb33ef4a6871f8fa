Energy per conversion
=====================

The stretch row energy holds the supply energy of one conversion at 200 pJ at tt. The design
spent 423 pJ. We measured where that energy goes, tried a lower comparator bias and a shorter
SETTLE, and took the shorter SETTLE: 300 cycles (15 us) instead of 400 (20 us), which gives
395 pJ. The stretch row is still missed.

Every figure below is from ``signoff sim`` on one bench at one corner, with every drawn block
(core, ramp capacitor, comparator, tap select, enable latch) extracted with its wiring
capacitance and the kit buffers from their schematics, so signoff labels the figures schematic.
We call this netlist "extracted" below. The core is being redrawn at the same time, so these
figures are on the core as drawn at the start of this work. They must be taken again on the new
core.

Where the energy goes
---------------------

The convert bench of the unchanged design at tt gave 423.1 pJ. A scratch copy of its deck, under
build/ and not committed, puts a 0 V source in the VDDA pin of each block and one in IBCMP, so
that each block's share can be integrated over the measured conversion (SEN rise to EN fall).

.. code-block:: sh

   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/energy0 -j 1

.. list-table::
   :header-rows: 1

   * - Share (convert, tt, extracted)
     - SEN high, 20 us (pJ)
     - Ramp, 46.3 us (pJ)
     - Current in the ramp
   * - Whole macro
     - 163.0
     - 260.2
     - 3.12 uA
   * - Core (IBCMP included)
     - 130.0
     - 152.7
     - 1.83 uA
   * - IBCMP alone, a part of the core's share
     - 6.9
     - 18.3
     - 220 nA
   * - Comparator, own VDDA pin
     - 32.6
     - 106.8
     - 1.28 uA
   * - Enable latch and tap select
     - 0.4
     - 0.6
     - under 1 nA

The first 2 us of SEN take 49.6 pJ, most of it the core's start-up. From 10 us on the macro draws
a steady 3.1 uA, so each microsecond of SEN costs about 5.6 pJ. The comparator with its IBCMP
takes 1.50 uA in the ramp, 125 pJ of the 260 pJ there.

Attempt 1: comparator bias at IBCMP/8
-------------------------------------

MNBIAS gets eight diode units instead of four, so MNPBIAS copies IBCMP/8 into MPBIAS and the tail
(18 units) and the load (4 units) carry 450 nA and 100 nA instead of 900 nA and 200 nA. The pair,
the mirror and every unit size are unchanged. In the layout the bias row becomes "-AAAABAAAA-",
wider than the pfet rows, so it sets the right side of the psub ring, and the switch ring moves
right of it. The cell grows from 91.09 by 34.29 um to 116.09 by 34.29 um.

A DC operating point of the schematic comparator with equal inputs showed that MNGAIN still sinks
its load with V_GS 34 to 77 mV below MIRROR over the corners (38 to 83 mV with four units), so the
trip condition of the second stage holds.

.. code-block:: sh

   make comparator-signoff
   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/energy1-tt -j 1
   signoff sim signoff/ladrem.toml convert --corner slow --out build/signoff/energy1-slow -j 1
   signoff sim signoff/ladrem.toml convert --corner fast --out build/signoff/energy1-fast -j 1
   signoff sim signoff/ladrem.toml drift --corner slow --out build/signoff/energy1-drift-slow -j 1
   signoff sim signoff/ladrem.toml noise --corner tt --out build/signoff/energy1-noise-tt -j 1

The comparator's configuration kept LVS, DRC, extraction and its planted fault clean.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - Corner
     - Before
     - Attempt 1
   * - energy (pJ)
     - tt
     - 423.1
     - 351.7
   * - active current (uA)
     - tt
     - 3.546
     - 2.941
   * - calibration (LSB)
     - tt, slow, fast
     - -1.267, -1.227, -1.319
     - -1.220, -1.192, -1.268
   * - idle current (nA)
     - fast
     - 5.60
     - 5.60
   * - calibration_drift (LSB)
     - slow
     - -1.746
     - **-2.505**
   * - drift_lsb, d at -40, 27, 120 C (counts)
     - slow
     - 0.302 (7.67, 7.39, 7.37)
     - 1.116 (11.62, 10.90, 10.51)
   * - calibration_noise_averaged (LSB)
     - tt
     - 0.102
     - 0.106
   * - delay_difference, comparator alone (ns)
     - tt, slow, fast
     - 13.12, 15.52, 10.57
     - 12.27, 14.61, 9.73
   * - delay at V_PTAT, comparator alone (ns)
     - tt, slow
     - 318.7, 351.9
     - 466.6, 528.6

Not taken: calibration_drift fails at slow. The drawn comparator's delay is mostly slewing of
OUT1 and OUT2 and their extracted wiring, which takes C ΔV/I, and with IBCMP of five PTAT units
that part falls as 1/T. Halving the currents doubles it, and d then moves by 1.1 count over the
range. The delay difference improves by about 0.9 ns at every corner.

Scratch runs that led here or explain the failure (build/ only, not committed):

* On the comparator's schematic, with no wiring, eight units gave 352.6 pJ at tt and a drift of
  -1.39 LSB at slow, and sixteen units gave 316.9 pJ and -1.81 LSB. The delay difference read
  11.97, 11.04 and 9.98 ns at tt for four, eight and sixteen units. These led to eight units.
* The extracted attempt 1 netlist with its tail units doubled back to 900 nA gave -2.04 LSB, and
  with its load units doubled back to 200 nA -2.31 LSB, at slow. Neither stage can be slowed
  alone.
* At slow and -40 C PBIAS slews down on IBCMP/8 and settles about 16 us after SEN rises, so with
  eight units SETTLE could not be shortened either.

Attempt 2: SETTLE of 300 cycles
-------------------------------

The comparator stays as drawn. Before the change, SETTLE was swept at slow with the convert bench
on scratch builds of the controller (scratch copies of the bench's deck pointing at each
library). The reference count is the ramp's crossing of the live V_PTAT, so its shift from the
800-cycle run is the part of V_PTAT's and I_REF's wake-up that is still under way at the crossing
and that no calibration sees.

.. list-table::
   :header-rows: 1

   * - SETTLE (cycles)
     - calibration (LSB)
     - reference (counts)
     - energy (pJ)
   * - 800
     - -1.173
     - 938.04
     - 349.2
   * - 400
     - -1.227
     - 938.13
     - 274.5
   * - 300
     - -1.420
     - 938.19
     - 255.7
   * - 240
     - -1.801
     - 938.41
     - 244.5

At 20 us V_PTAT is still 0.5 to 0.7 mV below its value at the crossing (slow, convert bench), and
at 15 us 1.4 to 2.4 mV. VTH settles in 11.65 us at slow after HALF toggles (tap_select row) and
V_PTAT wakes to 1% in 14.2 us at slow, -40 C (startup bench, wake_us), both inside 15 us. I_REF
takes 25.3 us to 1e-4 at slow, which is already beyond 20 us. What it and V_PTAT leave costs
0.06 count at the crossing against 20 us. A scratch drift bench with a 12 us SEN gave -2.41 LSB at
slow, so 300 cycles is as far as the slow corner allows.

SETTLE's default becomes 300 in the controller and in every place that repeats it: the
testbenches' localparams, the noise bench's timing, the model's SEN time, the SEN pulses of the
drift, supply and resolution benches and of the model's block bench, the unit tests' timing, a
comment in the convert bench and the datasheet's SEN time, wake-up and ready times.

.. code-block:: sh

   make all python-test ctrl-test
   signoff sim signoff/ladrem.toml logic --out build/signoff/energy2-logic -j 1
   signoff sim signoff/ladrem.toml reset --out build/signoff/energy2-reset -j 1
   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/energy2-tt -j 1
   signoff sim signoff/ladrem.toml convert --corner slow --out build/signoff/energy2-slow -j 1
   signoff sim signoff/ladrem.toml convert --corner fast --out build/signoff/energy2-fast -j 1
   signoff sim signoff/ladrem.toml drift --corner slow --out build/signoff/energy2-drift-slow -j 1
   signoff sim signoff/ladrem.toml drift --corner tt --out build/signoff/energy2-drift-tt -j 1
   signoff sim signoff/ladrem.toml drift --corner fast --out build/signoff/energy2-drift-fast -j 1
   signoff sim signoff/ladrem.toml noise --corner tt --out build/signoff/energy2-noise-tt -j 1
   signoff sim signoff/ladrem.toml noise --corner slow --out build/signoff/energy2-noise-slow -j 1
   signoff sim signoff/ladrem.toml noise --corner fast --out build/signoff/energy2-noise-fast -j 1
   signoff sim signoff/ladrem.toml supply --corner tt,slow,fast --out build/signoff/energy2-supply -j 2
   signoff sim signoff/ladrem.toml resolution --corner tt --out build/signoff/energy2-resolution -j 1
   signoff sim signoff/ladrem.toml model --corner tt --out build/signoff/energy2-model -j 1
   signoff sim signoff/ladrem.toml model --corner slow --out build/signoff/energy2-model-slow -j 1
   signoff sim signoff/ladrem.toml model --corner fast --out build/signoff/energy2-model-fast -j 1
   signoff sim signoff/ladrem.toml trim_points --corner tt --out build/signoff/energy2-trim-tt -j 1
   signoff sim signoff/ladrem.toml trim_points --corner slow --out build/signoff/energy2-trim-slow -j 1
   signoff sim signoff/ladrem.toml trim_points --corner fast --out build/signoff/energy2-trim-fast -j 1

The figures before are from the same benches on the unchanged design. The supply and resolution
figures before come from a scratch configuration whose decks are the committed ones, and the
trim_points figure before from a scratch export of the committed tree, built and run under build/.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - Corner
     - Before
     - Attempt 2
   * - energy (pJ)
     - tt
     - 423.1
     - 395.2
   * - energy, printed (pJ)
     - slow, fast
     - 274.5, 626.5
     - 255.8, 583.4
   * - active current (uA)
     - tt
     - 3.546
     - 3.581
   * - calibration (LSB)
     - tt, slow, fast
     - -1.267, -1.227, -1.319
     - -1.371, -1.418, -1.475
   * - idle current (nA)
     - fast
     - 5.60
     - 5.59
   * - calibration_drift (LSB)
     - slow
     - -1.746
     - -1.886
   * - calibration_drift (LSB)
     - tt, fast
     - not run
     - -1.557, -1.431
   * - calibration_noise_averaged (LSB)
     - tt, slow, fast
     - 0.102 (tt)
     - 0.102, 0.113, 0.091
   * - calibration_noise, missed (LSB)
     - tt, slow, fast
     - 3.285 (tt)
     - 3.265, 3.514, 2.912
   * - supply_sensitivity (C/V)
     - tt, slow, fast at 27 C
     - 0.051, 0.015, 0.110
     - 0.351, 0.415, 0.296
   * - resolution (C)
     - tt
     - 0.4032
     - 0.4030
   * - model_agreement (LSB)
     - tt, slow, fast
     - not run
     - 0, 0, 0
   * - trim_error (C)
     - tt, slow, fast
     - not run
     - -0.375, 0.563, -0.375
   * - trim_points (C)
     - tt, slow, fast
     - 0.688 (slow)
     - 0.125, -0.500, 0.063
   * - logic bench failures, reset unknown bits
     - no corner
     - not run
     - 0 of 22806 checks, 0

Taken. Every row that was met stays met, and the energy falls by 28 pJ (6.6%), all of it in
SEN (163.0 to 135.0 pJ in the split above). The margins shrink: calibration_drift at slow keeps
0.11 LSB, and the supply sensitivity rises about tenfold, because at 15 us the wake-up still under
way at the crossing depends on the supply. It stays five times under its 2 C/V. On
the trimmed points at slow the conversion's own analog error at 120 C grows from -0.50 to -1.03
LSB, and the worst trimmed reading moves from 0.688 C (at 120 C) to -0.500 C (at -40 C).

Attempt 3
---------

No third attempt was made in full. A scratch netlist of attempt 2 with six MNBIAS units (two
diode units added to the extracted comparator, no layout) gave -2.26 LSB on the drift bench at
slow, and the 12 us SEN above gave -2.41 LSB. With today's core and comparator neither a lower
comparator bias nor a shorter SETTLE fits inside calibration_drift at slow.

What remains
------------

At 395 pJ the core's 1.83 uA through the 46 us ramp is 153 pJ and SEN is 135 pJ, so 200 pJ needs
a lower core current or a shorter ramp, both in the core. A comparator at a lower bias needs a
delay that holds over temperature first: less wiring on OUT1 and OUT2, or a bias that rises
faster than PTAT.
