Design review
=============

The plan was reviewed before any design work, and a second reading of the plan later added three
cases on the calibration. The table keeps the serious findings, each with its failing case, how
serious it was, what we changed, and the test or run that now covers it. Results of the runs are in
the README and in ``signoff/pending``.

Serious findings of the plan review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pedestal from the reset switch
     - I_REF flowed through the closed reset switch, so RAMP started at I_REF times its on-resistance
       (3.7 to 7 mV). The calibration removes it as offset but the measured crossing keeps it, giving
       +5 to +16 LSB after calibration.
     - high
     - I_REF is dumped to VSSA while RST is high and steered onto RAMP when SEN falls, so the reset
       switch carries no current. The three switches are one device size so their channel charges
       cancel.
     - convert bench, ``ramp_start_mv``; rows conversion_typical and calibration
   * - Resolution under the tilt
     - The tilt of I_REF that straightens the transfer lowers the width's slope, so 22 pF at 250 nA
       gave 0.53 to 0.56 C per count.
     - high
     - The measured best tilt is larger than planned (about +1300 ppm/K), so the ramp capacitor is
       32 pF at about 205 nA.
     - resolution bench, row resolution; linearity bench beside it
   * - Bias-line settling
     - Lines of several pF at 100 nA a branch had time constants of 5 to 20 us, and a deficit of I_REF
       at SEN fall delays the crossing uncorrectably.
     - high
     - About 200 nA a branch, a start-up window that stays open until the loop carries its current,
       and a kick that brings the CTAT loop down onto its point. SETTLE is a controller parameter,
       400 cycles by default.
     - startup bench (``settle_us``, ``wake_us``, ``wake_iref_us``); row ptat_startup
   * - Unchecked offset
     - A first calibration with VTH still near 0, a half conversion that never trips, or an
       overranged full conversion all gave ready with codes hundreds of LSB off.
     - high
     - d is 15 bits signed, accepted only inside -64 to +192 counts and with no overrange, otherwise
       cal_error, ready low and a new calibration. A latch that never sets also counts as overrange.
     - controller testbench (``make ctrl-test``), the three cases and a reset during a conversion
   * - Stability bench
     - Breaking the CTAT loop with an inductor and a capacitor removes M1's gate capacitance from the
       loop and overstates the margin.
     - medium
     - M1's gate is a port of its own. The bench breaks the loop there with Tian's double injection,
       with the real loads on both sides.
     - ctat_loop bench; row ctat_stability
   * - Calibration quantisation budget
     - With rounding to whole counts and 15 ns of delay difference the budget came to 2.1 LSB.
     - high
     - The code keeps its fractional bit. The reference is the real-valued crossing time.
     - convert bench; rows conversion_typical and calibration
   * - Supply budget
     - The 8x drain followed VDDA through the pfet diode, which alone took the supply row.
     - medium
     - Cascodes on both sides of the pair, a wide-swing pfet diode and a cascode on the 8x drain.
     - supply bench; row supply_sensitivity
   * - Headroom at slow and cold
     - Standard pfets need 1.2 V of V_SG at ss, -40 C, which leaves no room for cascodes or for a
       comparator input at 0.29 V.
     - high
     - Every mirror and the comparator's input pair use pfet_01v8_lvt. The CTAT diode branch fits
       1.62 V at -40 C on the slow corner.
     - every bench at the slow corner; rows nonlinearity and supply_sensitivity

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - d is used at other temperatures
     - The calibration is taken at one temperature and used across the range, while the comparator
       delay and the offset's share of the ramp both move with temperature.
     - high
     - None yet. The drift bench measured d at -40, 27 and 120 C on each corner. It moves by about
       2 counts at typical, which breaks the 2 LSB limit.
     - drift bench; project row calibration_drift, open
   * - Noise stored in d
     - The two calibration conversions carry threshold and current noise into d, which stays in every
       code until the next reset, and transient runs are silent.
     - high
     - None yet. The noise bench estimates 3 sigma of the calibrated error from .noise. Flicker noise
       of the mirror units dominates, well over the share of the budget that is left.
     - noise bench; project row calibration_noise, open
   * - One conversion hides quantisation
     - A single conversion's quantisation term can cancel up to 1 LSB of analog error, so a corner
       could pass with nearly 3 LSB of analog error.
     - high
     - The convert bench measures the analog error from the unquantised EN fall times of all three
       conversions and prints it with 1 LSB added to its magnitude as error_lsb. The code's own
       error is printed beside it, and the two must agree within the quantisation.
     - convert bench; rows conversion_typical and calibration
