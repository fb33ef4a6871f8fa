Logic bench and reset test
==========================

The controller is judged by two command benches of the models configuration, each at tt alone
because no corner reaches a logic simulation. Both compile the controller and the real-number model
of the analog macro from source in the run's own folder.

Logic bench
-----------

The bench ``logic`` (``make logic-test``) runs in Verilator with ``--binary --timing`` on one
thread. The controller drives the model at its typical parameters, and a second model instance
with a slow ramp (4100 counts at 27 C) serves the overrange cases. Failing cases are made by the
bench alone: it feeds the model's crossing-noise input, forces the model's threshold, comparator
output or latch output for one conversion, or switches the controller over to the slow model.

Every conversion is timed from the fall of SEN to the fall of EN. Two references are checked:

* Exact counts. A conversion counts ceil(2 f t) + 2 half counts, so the offset, its acceptance,
  every code and every overrange flag are predicted exactly (a trip within 2 ps of a clock edge
  may go either way).
* The model's crossing. An unclipped code lies within one count of f t_meas − f (2 t_half −
  t_full), which is the crossing count when the calibration is undisturbed and the delay is the
  same at both thresholds. An accepted offset lies within −0.5 to +1 count of f (2 t_half −
  t_full) plus one count of synchroniser latency.

The bench also checks the sequence rules (HALF moves only with EN low or SEN high, SEN never
rises with CLR high, CLR is released only with EN low, SEN stays high for SETTLE cycles), one
valid for each accepted start, and that each failing case really produced what it claims.

.. list-table::
   :header-rows: 1

   * - Case
     - What is fed
   * - 1, 2
     - calibration at 27, -40 and 120 C, 21 readings from -40 to 120 C
   * - 3
     - VTH forced to 0 in the first V_PTAT/2 conversion, offset far below the window
   * - 4
     - comparator held low in the V_PTAT/2 conversion, which saturates
   * - 5
     - slow ramp, V_PTAT conversion saturated with the offset inside the window
   * - 6
     - latch not set in one calibration conversion and VTH at 0 in the other, offset inside the window
   * - 7
     - both trips moved in 25 ns steps so that the offset walks across -128 and +384 half counts
   * - 8
     - reset while SEN is high, in both calibration ramps and in a measuring ramp
   * - 9
     - start pulses during a calibration and during a conversion
   * - 10
     - comparator that never trips and latch that never sets in a measuring conversion
   * - 11
     - slow-ramp readings under and past 4095 counts, codes clipped at 4095.5 and at 0
   * - 12
     - trips placed at 4094.5 and 4095 counts, and at codes of exactly 4095.5 and 0 and one half
       count beyond each

Reset test
----------

The bench ``reset`` (``make reset-test``) runs in Icarus. Two copies of the controller with the
model power up under reset before any clock edge, one with the latch off and one with the latch
left set. Every output bit (sen, half, clr, code, offset, valid, ready, busy, overrange,
cal_error) of both copies is checked for X and Z 1 ns after each reset edge, 21 times during the
power-up reset with no clock, and in the middle of every clock cycle from then on. The first copy
is then reset in the middle of each calibration ramp, of a measuring ramp and of SEN, held in reset
for 5000 cycles, and given a reset shorter than a clock cycle. The figure is the number of unknown
bits summed over every check. The bench stops with a non-zero exit if any awaited event does not
come within 20000 cycles.

Runs
----

.. code-block:: sh

   signoff sim signoff/ladrem.toml logic --corner tt --out build/signoff/logic-logic -j 1
   signoff sim signoff/ladrem.toml reset --corner tt --out build/signoff/logic-reset -j 1

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Row
     - CPU time
   * - logic
     - failures = 0 of 1107 checks, 36 calibrations accepted and 11 rejected, 46 readings, 38 of
       them against the crossing, worst 0.488 count
     - logic_bench, met
     - 22 s, of which the run is 0.2 s and the rest Verilator's build
   * - reset
     - unknown_bits = 0 over 17826 checks of each copy
     - reset_test, met
     - 3 s

The controller as it stood before HALF got its reset (taken from the project's history into a
scratch folder) gives unknown_bits = 92 in the same reset test, every one of them HALF, in both
copies through the power-up reset with no clock and until the controller left CLEAR.

Planted fault
-------------

``count_misses_last_edge`` stops the count on the edge at which the falling-edge sample of EN is
first seen low, so that edge's rising-edge sample is lost. ``signoff run --only faults`` would
first run the whole specification without the fault (design notes, Controller and
co-simulation), so the patch was applied by hand to a scratch copy of the project and the logic
bench was run there. It gives failures = 106, the first one the offset of the first calibration
(10 half counts against 9).

Mutants
-------

These scratch mutants of the controller were each run once through the logic bench, to see what
the bench catches. None is kept.

.. list-table::
   :header-rows: 1

   * - Mutant
     - Failures
   * - window's upper bound tested with < instead of <=
     - 1
   * - window's lower bound tested with > instead of >=
     - 1
   * - saturation of the V_PTAT/2 conversion ignored in the acceptance
     - 3
   * - saturation of the V_PTAT conversion ignored in the acceptance
     - 7
   * - count limit tested with > instead of >=
     - 2
   * - code's upper clip tested with >= instead of >
     - 2
   * - code's lower clip tested with <= instead of <
     - 2
   * - overrange not set for a code clipped at 0
     - 4
   * - offset one half count high
     - 91
   * - count stops on the last edge (the planted fault)
     - 106
   * - rising-edge sample counted twice, falling-edge sample dropped
     - 85
   * - HALF left high after an accepted calibration
     - 77
   * - SEN one cycle short
     - 144
   * - offset not sign-extended in the code's subtraction
     - 11
   * - latch taken as off when only the rising-edge sample is low
     - 0

The last mutant changes only the cycle at which CLR is released in FLUSH and at which CLEAR moves
on. No output differs by more than that cycle, so the bench cannot see it.
