Ladrem temperature sensor
=========================

Ladrem is a MOS-only time-domain temperature sensor for the thermal monitors of a processor die on
SKY130. A flat reference current I_REF charges a 26 pF MIM ramp capacitor until the ramp reaches
V_PTAT = I_PTAT·R_PTAT. The time taken is proportional to absolute temperature, and a 20 MHz clock
counts it on both edges, so a code carries one fractional bit. At power-up the controller converts
once to V_PTAT/2 and once to V_PTAT and subtracts d = 2·N_half − N_full from every later code,
which cancels the comparator's delay and offset and the synchroniser's latency. The sensor reads
−40 to 120 C at 0.41 C per count (typical) from a 1.62 to 1.98 V supply, and the analog macro draws
current only while it converts.

The IP is two parts. The analog macro (ladrem_analog) holds the core of references, mirrors and ramp
switches (ladrem_core, drawn as one common-centroid cell), the ramp capacitor, the threshold tap, the
comparator and the enable latch. The controller (ladrem_ctrl, synthesisable SystemVerilog) runs in
the clock domain of the die and talks to the macro through three inputs and one output.

Block diagram
-------------

.. code-block:: text

               +-----------+   VPG, VPC   +-----------------------------+  IREF   +-------------+
    VDDA --+-->| ptat_gen  |------------->| mirror_bank                 |-------->| ramp_switch |--+ RAMP
           |   +-----------+   STARTB     |  I_REF = 3 PTAT + 2 CTAT    |  (ramp  | ramp_cap    |  |
           |   +-----------+   VCG        |  R_PTAT with mid-tap        |  or     +-------------+  |
           +-->| ctat_gen  |------------->|  comparator bias IBCMP (5P)|  dump)                   |
               +-----------+              +-----------------------------+                          |
                                     VPTAT, VHALF --> tap_select (HALF) --> VTH                    |
                         SEN --->+--------------+                    |                             |
                         CLR --->| enable_latch |<------ CMP ---[ comparator ]<--------------------+
                                 +--------------+---> EN, ENB, RST
    ladrem_ctrl: SEN, HALF, CLR out, EN in; counts both clock edges, calibrates, codes, trims, alerts

Pins
----

Analog macro (ladrem_analog), all levels on VDDA:

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - 1.62 to 1.98 V
   * - VSSA
     - supply
     - ground
   * - SEN
     - input
     - sets the enable latch and holds the ramp in reset while high, CMOS
   * - HALF
     - input
     - high selects V_PTAT/2 as the threshold, low selects V_PTAT
   * - CLR
     - input
     - resets the enable latch
   * - EN
     - output
     - high while a conversion runs, falls when the ramp crosses the threshold

Controller (ladrem_ctrl), on the clock clk:

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 20 MHz
   * - rst_n
     - input
     - asserted low asynchronously, released through a two-flop synchroniser
   * - start
     - input
     - one-cycle request, ignored while busy or before ready
   * - calibrate
     - input
     - one-cycle request for a new calibration with the present k, ignored while busy
   * - cfg_write, cfg_address[2:0], cfg_data[15:0]
     - input
     - one-cycle write of a configuration register, taken at any time from the third rising edge
       of clk after rst_n rises
   * - en
     - input
     - EN of the macro, sampled on both edges of clk through two flops each
   * - sen, half, clr
     - output
     - SEN, HALF and CLR of the macro
   * - code[12:0]
     - output
     - N − d in counts with one fractional bit, saturated at 0 and 4095.5
   * - offset[14:0]
     - output
     - d of each calibration pair while calibrating, then the mean of the accepted pairs, signed,
       with one fractional bit
   * - temperature[15:0]
     - output
     - the reading in sixteenths of a degree, signed, changed only with valid
   * - valid
     - output
     - one-cycle strobe of a new code and temperature
   * - ready
     - output
     - calibration accepted
   * - busy
     - output
     - the controller is not idle
   * - overrange
     - output
     - the count saturated at 4095, the latch did not set, or the code was clipped
   * - cal_error
     - output
     - the last calibration pair was rejected and another follows
   * - alert
     - output
     - the reading reached the alert threshold, or a reading was overrange

Configuration registers, each cleared by rst_n to its reset value:

.. list-table::
   :header-rows: 1
   :widths: 8 20 12 60

   * - Address
     - Register
     - Reset
     - Function
   * - 0
     - TRIM_GAIN
     - 0
     - signed, scales the code by 1 + g/2^16
   * - 1
     - TRIM_OFFSET
     - 0
     - signed, sixteenths of a degree added to the reading
   * - 2
     - ALERT_THRESHOLD
     - 32767
     - signed, sixteenths; the reset value keeps the alert low on every reading in range
   * - 3
     - ALERT_HYSTERESIS
     - 32
     - unsigned, sixteenths (2 C)
   * - 4
     - MODE
     - 0
     - bits 3:0 k, 2^k calibration pairs averaged (above 10 acts as 10); bits 6:4 m, 2^m readings
       averaged (above 4 acts as 4)

The trim, alert and m words are taken when a start is accepted and k when a calibration starts,
so a word written during a conversion acts from the next one.

Operation
---------

The controller raises SEN for SETTLE cycles (300, or 15 us). SEN sets the enable latch, which powers
every analog block, while the ramp is held at 0 V and I_REF is steered into a dump path. When SEN
falls, I_REF charges the ramp and the controller counts. When the ramp crosses the threshold, the
comparator resets the latch, EN falls, every block powers down and the ramp is shorted again. The
controller stops counting on the synchronised fall of EN.

After reset the controller first holds CLR until EN is low, then converts with HALF high (count
N_half) and with HALF low (count N_full). It accepts d = 2·N_half − N_full if neither conversion
saturated and d lies between −64 and +192 counts. Otherwise cal_error is set and the calibration
repeats. Each start then gives one code with a one-cycle valid strobe. A conversion that reaches 4095
counts ends with CLR: the count stops at 4095, so its code is 4095 − d (4095.5 only where d is
negative and the clamp acts), and overrange is set; overrange is read from the flag, not from the
code. HALF changes only while EN is low, and a reset during a conversion reaches HALF only after CLR
has turned the latch off.

With k above 0 a calibration runs pairs back to back until 2^k of them have been accepted, and d is
their mean. A rejected pair sets cal_error, which the next accepted pair clears. With m above 0 a
start runs 2^m conversions back to back and gives one valid for their mean code, with overrange set
if any of them saturated. The calibration after rst_n uses k = 0, as MODE resets to 0, and a
calibrate request in IDLE starts another with the k written since.

The code in counts, scaled by the gain word, goes through the typical curve to the temperature
output, and the offset word is added. The controller does this in fixed point with one serial
multiplier, so valid comes 75 clock cycles (3.75 us) after the fall of EN (logic bench). At each
valid the alert is set by an overrange reading or by a reading at or above ALERT_THRESHOLD, and
cleared by a reading below ALERT_THRESHOLD less ALERT_HYSTERESIS. It holds between valids, through calibrations and writes.

.. code-block:: text

                 reset    calibration, V_PTAT/2     calibration, V_PTAT          conversion
    rst_n   ____/----------------------------------------------------------------------------------
    clr     -------\_______________________________________________________________________________
    sen     ________/------\_________________/------\___________________________/------\____________
    half    ----------------------------------\____________________________________________________
    en      ________/------------\___________/------------------\___________________/------------\__
    ramp    ________________/|___________________________/|____________________________________/|__
    ready   ______________________________________________________/----------------------------------
    start   ________________________________________________________________/\_______________________
    valid   ______________________________________________________________________________________/\

                    |<-15 us->|<- ramp ->|          |<-15 us->|<-- ramp -->|

Each conversion takes SETTLE (15 us) plus the ramp, 27 to 71 us over the corners and the
temperature range, so a calibration takes under 200 us and a code is ready at most 100 us after
start.

Power-up
--------

1. Bring VDDA and the controller's supply up, with rst_n low.
2. Run clk, and release rst_n. The controller clears the latch with CLR.
3. The first SEN of the calibration also wakes the PTAT generator, which CLR has turned off. V_PTAT
   comes within 1% of its end value in at most 11.3 us after EN rises at −40 C (startup bench,
   wake_us at tt, slow and fast, compact core extracted, CI run), inside the 15 us of SEN.
4. Write the trim words and, if wanted, the alert words and MODE. With k above 0, wait for ready
   and raise calibrate for one cycle.
5. Wait for ready (under 200 us for one pair), then raise start for one cycle for each reading and
   take the code and temperature on valid.

A reset at any time repeats the calibration. The offset is held until the next reset or calibrate
request, and d moves by at most 0.19 count over the range (drift bench at tt, slow and fast, every
drawn block extracted).

Electrical characteristics
--------------------------

Corners: tt is 1.8 V, 27 C; slow is ss, 1.62 V, −40 C with resistors and capacitors high; fast is
ff, 1.98 V, 120 C with resistors and capacitors low. Every figure is from ``signoff run
signoff/ladrem.toml`` in CI with every drawn leaf extracted from its layout (the core alone for
linearity, mismatch, ramp, startup and ctat_loop). One LSB is one count of the 20 MHz clock. The
calibrated error on the flat extraction of the whole top cell, with the wiring between the blocks,
is −1.03, +1.04 and −1.19 LSB at tt, slow and fast (top configuration).

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - Parameter (bench)
     - Limit
     - tt
     - slow
     - fast
     - Unit
   * - Calibrated error against the ramp's crossing, with 1 LSB of quantisation (convert); a
       noiseless transient: in the default mode the noise frozen into d adds 3.4 LSB three sigma at
       tt (noise table under Averaging)
     - ±2
     - −1.04
     - +1.03
     - −1.21
     - LSB
   * - Error before calibration (convert)
     - printed
     - 7.14
     - 8.56
     - 6.14
     - LSB
   * - Nonlinearity after a fit at 0 and 100 C, −40 to 120 C (linearity)
     - 1.5
     - 0.68
     - 0.73
     - 0.62
     - C
   * - V_PTAT at 120 C (linearity)
     - 0.5
     - 0.483
     - 0.481
     - 0.485
     - V
   * - Resolution (resolution)
     - 0.5
     - 0.403
     -
     -
     - C/LSB
   * - Supply sensitivity at 27 C, 1.62 to 1.98 V (supply)
     - 2
     - 0.35
     - 0.41
     - 0.30
     - C/V
   * - Temperature sigma from mismatch, 30 samples (mismatch)
     - 4
     - 1.91
     -
     -
     - C
   * - Active supply current (convert)
     - 8
     - 3.64
     -
     -
     - uA
   * - Idle supply current, SEN low (convert)
     - 300
     -
     -
     - 5.6
     - nA
   * - Reset and dump switch leakage (ramp)
     - 0.1
     -
     -
     - 0.020
     - % of I_REF
   * - PTAT start-up after a supply ramp at −40 C (startup)
     - 20
     - 5.5
     - 14.2
     - 3.3
     - us
   * - CTAT loop phase margin (ctat_loop)
     - 60
     - 83.4
     - 84.9
     - 81.0
     - deg
   * - Energy of one conversion (convert)
     - 200 (stretch)
     - 401
     -
     -
     - pJ

Transfer
--------

The controller's temperature output follows the typical curve

    T = A0 + A1·Y + A2·Y², A0 = −366.4358 C, A1 = 0.4544438 C per count, A2 = −2.475032e−5 C per count²

at Y, the calibrated code in counts scaled by 1 + g/2^16, plus the offset word. The curve is fitted
to the typical model's crossing counts from −40 to 120 C (model sweep at tt, calibrated at 27 C) and
holds them within 0.25 C. ``make convert`` prints the output as temperature_c. The curve was fitted with the core alone drawn. On
the drawn macro the untrimmed output reads 30.3 C at 27 C (convert bench, tt, CI run), because the
extracted ramp capacitor carries about 1% more (Magic counts part of the top plate's metal4 as
wiring), and the trim removes the difference. With both words 0 the
output holds for a typical part only. The counts per degree follow the product of the ramp capacitor
and the resistors, and the straight line that this curve replaced read 118 C at 27 C on the slow
corner and −57 C on the fast one (model sweeps, slow and fast, before the comparator's bias became
five PTAT units). The trim below puts every part on the curve.

.. image:: transfer.png
   :width: 60%

Trim
----

Procedure
~~~~~~~~~

The one-point trim takes one reading with both words 0 at a known temperature T_k between −40
and 120 C. The error found there is applied in proportion to the distance from a pivot at
−350 C: the gain word is the scale of the code that makes the part read T_k, with the pivot
reading as it did before, and the offset word brings the pivot back to −350 C after that scale.
Process moves the transfer about a point near −350 C (model sweeps at slow and fast), so one
reading fixes the gain over the whole range, while an offset alone would leave over 20 C at the
ends of the range. The pivot lies below the curve's own zero of code (−366 C would leave 1.4 C of
process at 120 C) and was chosen on the model sweeps of the three corners (run record "Trim",
attempt 1).

The two-point trim takes readings at two known temperatures at least 20 C apart (0 and 100 C on a
test floor) and sets both words so that the curve passes through both.

The words are computed from the untrimmed readings in sixteenths of a degree, as a test floor
would:

.. code-block:: sh

   make trim TRIM_AT=27                           # one point: untrimmed conversion at 27 C, then the words
   make trim TRIM_AT="0 100"                      # two points
   python3 -m ladrem.trim one-point 27 READING    # the same arithmetic from a reading in sixteenths
   python3 -m ladrem.trim two-point 0 READING 100 READING

``make trim`` runs the convert bench (extracted core, controller in the loop) at TRIM_CORNER
(default tt) and the temperatures of TRIM_AT. The model bench and the trim_points bench apply the
same arithmetic. The logic bench checks the controller's trimmed output against the model's
real-valued temperature after both procedures and with the words at their ends. The words are taken when a start is accepted, so a word written during a conversion acts
from the next one.

Budget
~~~~~~

The budget was written before the circuit changed (run record "Trim budget"), from the model
sweeps, the transistor points and the noise bench, for a one-point trim at 27 C, worst of −40 and
120 C:

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12

   * - Term
     - tt
     - slow
     - fast
   * - Process residue, typical curve as transfer
     - 0.18
     - 0.70
     - 0.38
   * - Mismatch, three sigma (taken at tt)
     - 2.34
     - 2.34
     - 2.34
   * - Calibration residue, change from 27 C
     - 0.03
     - 0.04
     - 0.03
   * - Offset noise frozen into d, default mode, three sigma
     - 2.5
     - 2.1
     - 2.9
   * - Reading noise, trim reading and reading, three sigma
     - 1.1
     - 0.9
     - 1.5
   * - Quantisation, default mode
     - 0.9
     - 0.7
     - 1.2
   * - Output and word steps
     - 0.04
     - 0.04
     - 0.04

All figures are in C. In the default mode the noise and quantisation terms alone exceed 1.5 C,
so a trim should be taken, and the part read, in the averaged mode (k = 10, m = 4), where these
terms fall to about 0.4 C together.

Error after trim
~~~~~~~~~~~~~~~~

Trimmed at 27 C, the error against the temperature:

.. list-table::
   :header-rows: 1
   :widths: 44 10 12 12 12

   * - Figure (run)
     - Limit
     - tt
     - slow
     - fast
   * - Worst over −40 to 120 C in 1 C steps (model bench, model fitted at the corner)
     - 1.5
     - −0.25
     - 0.56
     - −0.50
   * - Worst of −40 and 120 C, transistor conversions with the controller (trim_points)
     - 1.5
     - −0.19
     - −0.63
     - 0.06
   * - Two-point trim at 0 and 100 C, worst over −40 to 120 C (model bench)
     - printed
     - 0.50
     - 0.31
     - −0.38
   * - Mismatch after trim, three sigma at −40 / 120 C (trim_mismatch, 30 samples, core extracted)
     - 1.5
     - 1.85 / 2.09
     -
     -

All figures are in C, from the CI run with every drawn leaf extracted (the model fitted to those
benches). They are noiseless transients; the noise terms of the budget come on top. The mismatch
rows miss: the spread of the samples is an offset of the crossing, which a gain trim turns into a
slope about the pivot. A core with standard-threshold mirrors at four times the current met them at
1.31 and 1.41 C but doubled the active current and failed the convert bench at slow, so it was not
taken (run record "Trim", attempt 3). The curve below and the words it quotes are from the records
of ``make model-sweep trim-points`` made with the core alone drawn and SETTLE at 20 us; they were
not remade for the drawn macro.

.. image:: trimmed_error.png
   :width: 80%

Averaging
---------

MODE sets k, the number 2^k of calibration pairs averaged into d (0 to 10), and m, the number 2^m
of readings averaged into one code (0 to 4). The reset default k = m = 0 is the specification's
single pair and single reading, every locked row is taken in it, and the part ships in it.
Each pair is accepted or rejected on its own, by the same tests as the single pair (either
conversion saturated, the latch did not set, d outside −64 to +192 counts), before it enters the
sum; a rejected pair sets cal_error and another runs in its place. The temperature output is
computed from the whole sums, so it keeps k extra fractional bits of d and m of the code; the code
and offset outputs keep their one fractional bit.

A pair lasts T_pair and a reading T_read (two or one SETTLE times, ramps and comparator delays,
run record "Calibration noise", section "Timing"). Ready comes one pair after reset. A calibrate
request with k written then adds 2^k pairs (noise bench at each corner, run record "Energy per
conversion"):

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12

   * - Time (noise bench timing)
     - tt
     - slow
     - fast
   * - T_pair (us)
     - 99.86
     - 101.37
     - 97.45
   * - T_read (us)
     - 61.42
     - 62.40
     - 59.83
   * - ready, k = 0, after reset and one calibrate (ms)
     - 0.200
     - 0.203
     - 0.195
   * - ready, k = 4 (ms)
     - 1.698
     - 1.723
     - 1.657
   * - ready, k = 8 (ms)
     - 25.66
     - 26.05
     - 25.05
   * - ready, k = 10 (ms)
     - 102.4
     - 103.9
     - 99.9

In general the ready time after reset and one calibrate request is (1 + 2^k)·T_pair, and a code
with m comes about 2^m·T_read after start, with 3.75 us more for the arithmetic. The reset synchroniser and the first CLR are not counted.

Noise, three sigma of d and rms of one reading (noise bench, an estimate from .noise, every drawn
leaf extracted, CI run, integrated from 1/(2^k·T_pair) with the pairs' real timing):

.. list-table::
   :header-rows: 1
   :widths: 44 10 12 12 12

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - d, one pair, three sigma (LSB)
     - 0.25
     - 3.36
     - 3.61
     - 2.99
   * - d, 2^8 pairs, three sigma (LSB)
     -
     - 0.209
     - 0.231
     - 0.186
   * - d, 2^10 pairs, three sigma (LSB)
     - 0.25
     - 0.105
     - 0.116
     - 0.093
   * - one reading, rms (C)
     - printed
     - 0.220
     - 0.196
     - 0.253
   * - step that 2^4 averaged readings resolve (C)
     - printed
     - 0.057
     - 0.051
     - 0.066

The one-pair row misses, as its limit needs about 210 pairs. The averaged mode meets it with 2^8
pairs or more at every corner. Averaging 2^m readings divides the reading's noise by nearly
2^(m/2), and with 16 readings the step is close to the output's sixteenth of a degree.

Alert
-----

The alert is the trimmed reading against ALERT_THRESHOLD with ALERT_HYSTERESIS, as a processor's
thermal interrupt is driven:

* rst_n clears alert to 0, ALERT_THRESHOLD to 32767 (2047.9 C, above every reading) and
  ALERT_HYSTERESIS to 32 (2 C).
* At each valid, a reading at or above the threshold, or an overrange reading (which fails hot),
  sets alert. A reading below the threshold less the hysteresis clears it. A reading between the
  two leaves it as it was.
* alert changes only on the clock edge that raises valid, 75 clock cycles (3.75 us) after EN
  falls on the last conversion of the reading. It holds through calibrations, calibrate requests,
  trim and alert writes, and conversions that have not ended.
* The threshold, hysteresis and trim words are taken when a start is accepted, so a write acts on
  the reading of the next start; a write during a reading never changes alert by itself.
* With m above 0, alert follows the mean of the 2^m readings, and one saturated reading among them
  sets it.

The logic bench checks the alert at the threshold, one sixteenth below it, at the release level
and one sixteenth below that, with an overrange reading, and across reset.

Integration in an SoC
---------------------

* Clock: clk at 20 MHz, 50% duty cycle. Both edges count, so the duty cycle enters the code as a
  half-count. The flow times the controller at 20 MHz at slow and fast with a 5% derate.
* Reset: rst_n is asserted asynchronously and released through a two-flop synchroniser, so it may
  come from the SoC's reset tree without timing. After release the controller clears the latch and
  calibrates with one pair.
* Configuration: cfg_write with cfg_address and cfg_data is taken on a rising edge of clk from the
  third rising edge after rst_n rises. start and calibrate are one-cycle pulses synchronous to clk
  and are ignored while busy (start also before ready).
* EN crosses into the clock domain through two flops on each edge inside the controller; no
  synchroniser is needed outside.
* Tie-offs: cfg_write = 0 keeps every reset word (the default mode, no trim, the alert never set
  by an in-range reading); calibrate = 0 if the default calibration after reset is enough; alert,
  offset and cal_error may be left open.
* Levels: SEN, HALF and CLR drive the macro's inputs on VDDA. The benches drive them from
  sky130_fd_sc_hd__buf_2 cells on VDDA. A controller on another supply needs level shifters
  between it and the macro, which have not been simulated here.
* Trim on a test floor: take the untrimmed reading at a known temperature in the averaged mode,
  compute the words (``python3 -m ladrem.trim``), and store them in the SoC's fuses or
  non-volatile memory; software writes TRIM_GAIN and TRIM_OFFSET after each reset.

Floorplan and pins of the analog macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The analog macro is one cell, ladrem_analog, of 364.1 by 230.8 um (84,038 um²), with a LEF view
(CLASS BLOCK) from Magic. The ramp capacitor fills the left, the core the lower right, and the
comparator and the enable latch sit in a row over the core. The wiring between them runs in a
channel between the capacitor and the core. Nothing of the macro uses metal5, so the SoC may route
over it on metal5, away from the ramp capacitor's RAMP lead.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Metal
     - Position
   * - VDDA
     - metal2
     - rail along the top edge, the whole width
   * - VSSA
     - metal2
     - rail along the bottom edge, the whole width
   * - SEN, CLR, EN
     - metal4
     - top edge, over the gap between the comparator and the latch
   * - HALF
     - metal4
     - top edge, over the channel

The controller is placed apart, in the digital area, and reaches SEN, HALF, CLR and EN from the top
edge.

.. image:: ladrem_analog.png
   :width: 80%

Curves
------

The first curve is the calibrated error of the model over −40 to 120 C in 1 C steps at each corner,
with the calibration taken at 27 C, against the model's own real-valued crossing count. The points
are transistor conversions (convert bench, extracted core), each calibrated at its own
temperature. The saw tooth is the code's half-count quantisation. Both records are of the present
design (``make model-sweep convert-points``).

.. image:: error_vs_temperature.png
   :width: 80%

The spread of the temperature that the DC ratio gives at 27 C over 30 fixed-seed mismatch samples
(mismatch bench, tt, the first drawn core extracted, ``make datasheet-data``) has a sigma of 2.20 C. The CI run
on the compact core gives 1.91 C.

.. image:: mismatch.png
   :width: 70%

The drawn core is 176.8 by 181.5 um:

.. image:: ladrem_core.png
   :width: 80%

Limitations
-----------

* An offset taken at one end of the range and used at the other adds up to 0.19 count of drift
  (drift bench at tt, slow and fast, every drawn leaf extracted), within the project's own ±2 LSB
  with the quantisation.
* The noise stored in d is estimated at 3.4 LSB three sigma at tt (noise bench, an estimate from
  .noise, every drawn leaf extracted), against the project's 0.25 LSB, in the default mode of one calibration
  pair that the part ships in. That also exceeds the ±2 LSB of the calibration row, whose figures
  are noiseless transients, and a calibrated code keeps that error until d is taken again (a reset
  or a calibrate request). It is set by the comparator's white noise over its delay and the tap's
  thermal noise. The averaged mode with k of 8 or more (2^8 pairs) brings it under 0.25 LSB.
* The resolution is 0.56 C/LSB at ss with resistors and capacitors low, and 0.53 C/LSB at ff, 1.62 V
  and 120 C with the same passives (run record "Crossings", core alone drawn), because the width's slope
  goes as the RC product.
* The one-point trim leaves the core's mismatch at 1.85 C three sigma at −40 C and 2.09 C at 120 C
  (trim_mismatch bench, tt, 30 samples, compact core extracted), against the project's 1.5 C. The spread is
  an offset of the crossing, which a gain trim turns into a slope about the pivot. The two-point
  trim's effect on that spread has not been measured.
* In the default mode one reading's noise and quantisation and the offset's noise add up to more
  than 1.5 C over a trim, so trims should be taken and parts read in the averaged mode.
