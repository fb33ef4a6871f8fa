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

The controller raises SEN for SETTLE cycles (400, or 20 us). SEN sets the enable latch, which powers
every analog block, while the ramp is held at 0 V and I_REF is steered into a dump path. When SEN
falls, I_REF charges the ramp and the controller counts. When the ramp crosses the threshold, the
comparator resets the latch, EN falls, every block powers down and the ramp is shorted again. The
controller stops counting on the synchronised fall of EN.

After reset the controller first holds CLR until EN is low, then converts with HALF high (count
N_half) and with HALF low (count N_full). It accepts d = 2·N_half − N_full if neither conversion
saturated and d lies between −64 and +192 counts. Otherwise cal_error is set and the calibration
repeats. Each start then gives one code with a one-cycle valid strobe. A conversion that reaches 4095
counts ends with CLR, and its code saturates with overrange set. HALF changes only while EN is low,
and a reset during a conversion reaches HALF only after CLR has turned the latch off.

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

                    |<-20 us->|<- ramp ->|          |<-20 us->|<-- ramp -->|

Each conversion takes SETTLE (20 us) plus the ramp, 32 to 76 us over the corners and the
temperature range, so a calibration takes under 200 us and a code is ready at most 100 us after
start.

Power-up
--------

1. Bring VDDA and the controller's supply up, with rst_n low.
2. Run clk, and release rst_n. The controller clears the latch with CLR.
3. The first SEN of the calibration also wakes the PTAT generator. Its start-up leg brings V_PTAT
   within 1% of its end value in at most 18 us after the supply ramp at −40 C (startup bench,
   slow, extracted core), inside the 20 us of SEN.
4. Write the trim words and, if wanted, the alert words and MODE. With k above 0, wait for ready
   and raise calibrate for one cycle.
5. Wait for ready (under 200 us for one pair), then raise start for one cycle for each reading and
   take the code and temperature on valid.

A reset at any time repeats the calibration. The offset is held until the next reset, and d moves
by at most 0.33 count over the range (drift bench, extracted core).

Electrical characteristics
--------------------------

Corners: tt is 1.8 V, 27 C; slow is ss, 1.62 V, −40 C with resistors and capacitors high; fast is
ff, 1.98 V, 120 C with resistors and capacitors low. Every figure is from ``signoff run
signoff/ladrem.toml`` with the core extracted from its layout and the other blocks from their
schematics. One LSB is one count of the 20 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - Parameter (bench)
     - Limit
     - tt
     - slow
     - fast
     - Unit
   * - Calibrated error against the ramp's crossing, with 1 LSB of quantisation (convert)
     - ±2
     - −1.27
     - −1.24
     - −1.31
     - LSB
   * - Error before calibration (convert)
     - printed
     - 5.34
     - 5.94
     - 4.74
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
     - 0.407
     -
     -
     - C/LSB
   * - Supply sensitivity at 27 C, 1.62 to 1.98 V (supply)
     - 2
     - 0.029
     - 0.011
     - 0.065
     - C/V
   * - Temperature sigma from mismatch, 30 samples (mismatch)
     - 4
     - 2.20
     -
     -
     - C
   * - Active supply current (convert)
     - 8
     - 3.57
     -
     -
     - uA
   * - Idle supply current, SEN low (convert)
     - 300
     -
     -
     - 5.4
     - nA
   * - Reset and dump switch leakage (ramp)
     - 0.1
     -
     -
     - 0.020
     - % of I_REF
   * - PTAT start-up after a supply ramp at −40 C (startup)
     - 20
     - 13.2
     - 18.0
     - 10.3
     - us
   * - CTAT loop phase margin (ctat_loop)
     - 60
     - 83.5
     - 85.0
     - 81.2
     - deg
   * - Energy of one conversion (convert)
     - 200 (stretch)
     - 422
     -
     -
     - pJ

Transfer
--------

The controller's temperature output follows the typical curve

    T = A0 + A1·Y + A2·Y², A0 = −366.3908 C, A1 = 0.4543286 C per count, A2 = −2.466747e−5 C per count²

at Y, the calibrated code in counts scaled by 1 + g/2^16, plus the offset word. The curve is fitted
to the typical model's crossing counts from −40 to 120 C (model sweep at tt, calibrated at 27 C) and
holds them within 0.26 C. ``make convert`` prints the output as temperature_c. With both words 0 the
output holds for a typical part only. The counts per degree follow the product of the ramp capacitor
and the resistors, and the straight line that this curve replaced read 118 C at 27 C on the slow
corner and −57 C on the fast one (model sweeps, slow and fast). The one-point trim at a known
temperature sets the gain word about a pivot at −350 C, and the two-point trim sets both words.
``python3 -m ladrem.trim`` computes the words from untrimmed readings.

.. image:: transfer.png
   :width: 60%

Curves
------

The first curve is the calibrated error of the model over −40 to 120 C in 1 C steps at each corner,
with the calibration taken at 27 C, against the model's own real-valued crossing count. The points
are transistor conversions (convert bench, extracted core), each calibrated at its own
temperature. The saw tooth is the code's half-count quantisation. Both records were made before
the comparator's bias became five PTAT units, which moves the delay but not the crossing, and
have not been rerun since.

.. image:: error_vs_temperature.png
   :width: 80%

The spread of the temperature that the DC ratio gives at 27 C over 30 fixed-seed mismatch samples
(mismatch bench, tt, extracted core, ``make datasheet-data``) has a sigma of 2.20 C.

.. image:: mismatch.png
   :width: 70%

The drawn core is 239 by 173 um:

.. image:: ladrem_core.png
   :width: 80%

Limitations
-----------

* An offset taken at one end of the range and used at the other adds up to 0.33 count of drift
  (drift bench, extracted core), within the project's own ±2 LSB with the quantisation.
* The noise stored in d is estimated at 3.8 LSB three sigma at tt (noise bench, an estimate from
  .noise, extracted core), against the project's 0.25 LSB. It is set by the comparator's white noise
  over its delay and the tap's thermal noise, and only averaging many calibration pairs would
  reduce it.
* The resolution is 0.56 C/LSB at ss with resistors and capacitors low, and 0.53 C/LSB at ff, 1.62 V
  and 120 C with the same passives (crossings run, runs/crossings.rst), because the width's slope
  goes as the RC product.
* There is no trim. A one-point offset trim register is later work.
