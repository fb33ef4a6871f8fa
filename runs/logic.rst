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
   * - 13
     - the words at reset, and both trim words at -32768 and 32767 at -40, 27 and 120 C
   * - 14, 15
     - one-point trim at 27 C and two-point trim at -20 and 100 C, on the typical model and on a
       model whose ramp capacitor is 3% high
   * - 16, 17
     - calibrations averaged over 1 to 1024 pairs and readings over 1 to 16 conversions, with
       trips dithered by up to 60 ns, and MODE values above the limits
   * - 18
     - four bad pairs in an average of four (V_PTAT/2 saturated, VTH at 0, latch not set, d above
       the window)
   * - 19
     - reset in the third pair of an average of eight
   * - 20
     - MODE and trim words written during a reading and during a calibration
   * - 21
     - calibration requests while busy and together with start
   * - 22
     - alert one sixteenth below, at and above the threshold, at the threshold less the
       hysteresis and one below, across writes, a calibration and a reset, on an overrange
       reading, and with a hysteresis of 40000 sixteenths

From case 13 on the bench also checks the temperature output and the alert at every valid. The
output must lie within one sixteenth of the real-valued typical curve at the bench's own mean
code, taken through the trim words' real effect, and within two counts of the curve at the model's
crossing (the ±2 LSB that the conversion rows allow). After a trim it must read the model's
temperature within 1.7 C from -40 to 120 C, a bound built from the quantisation of the reading and
of the trim readings, the model's analog error and the curve's fit residue. The trim words are
computed in the bench from its own untrimmed readings with the arithmetic of the trim module.
Temperature and alert may change only with valid.

Reset test
----------

The bench ``reset`` (``make reset-test``) runs in Icarus. Two copies of the controller with the
model power up under reset before any clock edge, one with the latch off and one with the latch
left set. Every output bit (sen, half, clr, code, offset, temperature, valid, ready, busy,
overrange, cal_error, alert) of both copies is checked for X and Z 1 ns after each reset edge, 21
times during the power-up reset with no clock, and in the middle of every clock cycle from then on.
The first copy is then reset with its temperature and alert set, in an averaged calibration, in the
arithmetic after a reading, in the middle of each calibration ramp, of a measuring ramp and of SEN,
held in reset for 5000 cycles, and given a reset shorter than a clock cycle. The figure is the number of unknown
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

Controller
----------

The controller gained the configuration port, averaged calibrations and readings, the temperature
output and the alert. We ran each bench once, on this machine, with make and the flow script:

.. code-block:: sh

   make python-test ctrl-test logic-test reset-test
   make flow
   make all
   signoff sim signoff/ladrem.toml convert --corner tt --out build/sim

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - make python-test
     - every unittest passes, the bit-exact test of the arithmetic among them (4,943 vectors of
       sums, exponents and words, against the transfer module in Icarus)
   * - make ctrl-test
     - failures = 0
   * - make logic-test
     - failures = 0 of 22,806 checks; 2,198 pairs accepted and 15 rejected, 155 readings, 145 of
       them against the crossing; worst 0.50 sixteenth from the curve at the code and 0.665 C from
       the curve at the crossing; valid at most 75 cycles after the end of its conversion, with
       the serial multiplier below; the trims read the model within 0.562 C (one-point) and
       0.312 C (two-point). 5.7 s of simulation after the build
   * - make reset-test
     - unknown_bits = 0 over 29,520 checks of each copy, temperature and alert included
   * - make flow
     - with one parallel multiplier: 4,577 cells, 46,208 um2 of cells, die 336 by 336 um;
       route_violations = 0; setup slack 1.770 ns and hold slack 0.372 ns at slow, 2.293 and
       0.156 ns at fast; 12 minutes on two cores. With the serial multiplier that replaced it:
       3,942 cells, 38,622 um2, die 304 by 304 um; route_violations = 0; setup and hold slack
       1.755 and 0.578 ns at slow, 2.283 and 0.155 ns at fast; 9 minutes on two cores
   * - convert at tt
     - error_lsb = -1.2662 (the README gives -1.27 LSB), code 911 counts, temperature_c = 27.0
       from the controller's output, alert = 0
   * - convert at tt, words -1000 and 40
     - a scratch copy of the deck with gain_word = -1000 and offset_word = 40 gives the same code
       and temperature_c = 23.8125, which the transfer module gives for code 911 with those words

The worst setup path at slow is still en into its synchroniser (2.5 ns bound), and the worst
register-to-register path is the half-cycle path from the falling-edge sample of EN to CLR, so
the multiplier's paths have more slack than both.

The parallel multiplier was then replaced by a serial one that takes one bit of the scale factor
a cycle, because the result is needed once a conversion. valid now comes 75 cycles after the end
of the conversion, the bit-exact test passes with its limit raised to 80 cycles, and the controller
testbench and the logic bench wait up to 80 cycles for a result. Both planted faults were run again
by hand on scratch copies: ``trim_gain_sign`` gives failures = 100 and ``count_misses_last_edge``
failures = 2380.

Both planted logic faults were applied by hand to scratch copies of rtl/, tb/ and mk/ and run
through the logic bench. ``trim_gain_sign`` gives failures = 100, the first at the gain word's
upper end, and ``count_misses_last_edge`` gives failures = 2380. These scratch mutants of the new
logic were also run once each, and none is kept:

.. list-table::
   :header-rows: 1

   * - Mutant
     - Failures
   * - alert raised above the threshold instead of at it
     - 9
   * - threshold less hysteresis taken in 16 bits
     - 2
   * - mean of the pairs rounded instead of floored
     - 5
   * - gain word used as written, not as taken at start
     - 3
   * - cal_error kept through accepted pairs until the end of an average
     - 2
   * - output truncated instead of rounded to sixteenths
     - 1
   * - k taken again at every pair
     - 3
   * - overrange of all but the last reading of an average dropped
     - 2

The truncation mutant moves the output by at most one sixteenth, the bench's own tolerance, so the
bench sees it once. The bit-exact test fails on it, with 2,080 of its 4,943 vectors off.

We did not run ``signoff run`` on either configuration, nor the convert bench at any corner but tt.
