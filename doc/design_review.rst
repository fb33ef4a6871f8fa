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
     - The first cut's best tilt was +1300 ppm/K with 32 pF at about 205 nA. With the pair's hot-end
       leakage cut the tilt is +530 ppm/K, and 26 pF at about 210 nA gives 0.41 C per count.
     - resolution bench, row resolution; linearity bench beside it
   * - Bias-line settling
     - Lines of several pF at 100 nA a branch had time constants of 5 to 20 us, and a deficit of I_REF
       at SEN fall delays the crossing uncorrectably.
     - high
     - About 200 nA a branch, a start-up window that stays open until the loop carries its current,
       and a kick that brings the CTAT loop down onto its point. SETTLE is a controller parameter,
       300 cycles (15 us) by default.
     - startup bench (``settle_us``, ``wake_us``, ``wake_iref_us``); row ptat_startup
   * - Unchecked offset
     - A first calibration with VTH still near 0, a half conversion that never trips, or an
       overranged full conversion all gave ready with codes hundreds of LSB off.
     - high
     - d is 15 bits signed, accepted only inside -64 to +192 counts and with no overrange, otherwise
       cal_error, ready low and a new calibration. A latch that never sets also counts as overrange.
     - controller testbench (``make ctrl-test``); logic bench around the model, row logic_bench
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
     - The comparator now holds its delay at both thresholds, which took the ramp's bend out of d.
       Its bias is five PTAT units, which rise with temperature and hold its delay, so d moves by
       0.25 to 0.33 count over the range with the extracted core.
     - drift bench; project row calibration_drift
   * - Noise stored in d
     - The two calibration conversions carry threshold and current noise into d, which stays in every
       code until the next reset, and transient runs are silent.
     - high
     - None yet. The noise bench estimates 3 sigma of the noise in d from .noise. The comparator's
       white noise over its delay and the tap's thermal noise dominate. They fall only as the
       comparator's current to the power -0.11 and the tap's capacitance to the power -0.28, so
       only averaging many calibration pairs would meet the row.
     - noise bench; project row calibration_noise, open
   * - One conversion hides quantisation
     - A single conversion's quantisation term can cancel up to 1 LSB of analog error, so a corner
       could pass with nearly 3 LSB of analog error.
     - high
     - The convert bench measures the analog error from the unquantised EN fall times of all three
       conversions and prints it with 1 LSB added to its magnitude as error_lsb. The code's own
       error is printed beside it, and the two must agree within the quantisation.
     - convert bench; rows conversion_typical and calibration

Cases of the review of the first cut
------------------------------------

The first cut was read again with its convert waveforms at every corner, the pending list, CI on a
clean clone and a fixed-seed sample of single mirror units. Figures in the fixes name their runs.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Calibration misses at slow and fast
     - The two calibration conversions saw different delays (194 against 137 ns at slow) and VTH was
       dragged differently at the two taps, so the calibrated error was -2.81 LSB at slow and -3.48
       LSB at fast.
     - high
     - Two causes were found. The low-Vt pair ran in triode over the lower part of the ramp at fast,
       which bent the ramp and made the delay follow VTH, so the pair is now pfet_01v8 with twice
       the bias. The slow figure was mostly the bench's own time step, which could move the trip
       by up to 90 ns, so every simulation runs with chgtol = 1e-16. The analog error is now -0.02,
       +0.05 and -0.07 LSB at tt, slow and fast (convert bench, schematic), and -0.25, -0.22 and
       -0.27 LSB with the extracted core, once RST and RSTB were routed away from IREF.
     - rows conversion_typical and calibration; project row calibration_drift
   * - Tilt multiplies the mismatch
     - With +1300 ppm/K in I_REF the ratio's relative slope is 0.002/K, so 1.03% of ratio spread
       read as 5.1 C against 4 C.
     - high
     - The pair's drain junctions were halved (two fingers, a smaller cascode), which took the
       hot-end bend of V_PTAT that forced the tilt, so the tilt fell to +530 ppm/K. Every mirror
       unit is two 0.5/20 devices in series, and the pair is 2:16. Sigma is 2.20 C (mismatch
       bench, tt, 30 samples, extracted core).
     - row mismatch
   * - Correlated noise added as independent
     - The noise estimate added V_PTAT and I_REF noise powers although both come from the VPG line,
       and left out the comparator.
     - medium
     - The noise bench takes C V_TH / I_REF as one output at each tap, weights V_TH by the
       comparator's averaging over its delay and I_REF by the ramp's, takes the two calibration
       conversions at their real distance in time, and adds the comparator's own input noise at
       both thresholds. The estimate now says the comparator's white noise and the tap's thermal
       noise dominate, not the mirrors' flicker noise.
     - project row calibration_noise, open
   * - Leaf schematics are not drawings
     - Every .sch was a grid of labelled devices typed out by a general schematic writer.
     - medium
     - Each leaf is drawn by hand in xschem, and its netlist was compared with the typed-out one by
       Netgen and by a per-device parameter comparison (runs, "Leaf schematics drawn in xschem").
     - the comparison record; LVS of the drawn core
   * - HALF unknown after reset
     - HALF had no reset, so it was unknown from reset until the controller left CLEAR.
     - medium
     - HALF resets high through a reset that is held off while EN is high, so a reset during a
       conversion reaches HALF only after CLR has cleared the latch.
     - controller testbench, HALF checked at power-up and at every reset; reset bench, row
       reset_test (92 unknown bits before the fix, 0 after)
   * - make convert prints a count
     - A user reads a code of 1140 with no transfer to degrees.
     - low
     - The datasheet gives the typical transfer, a line through the model's crossing counts at 0 and
       100 C at tt, and the convert bench prints the temperature beside the code. The line holds for
       a typical part only, as the gain follows the untrimmed RC product.
     - make convert (temperature_c); transfer tests; datasheet, section Transfer
   * - Co-simulation build depends on the path's case
     - In a checkout under a path with capitals vlnggen compiled the stock shim, SEN never rose and
       every conversion bench failed.
     - high
     - The ngspice source path holds only the patched shim, given relative to the build folder, and
       the build refuses a library without the patched shim's marker symbol.
     - CI run from a clone under a folder with capitals

Cases of the review beyond the specification
--------------------------------------------

The plan for a reading in degrees on every part was reviewed with the design as built and a trim
study of the extracted core's DC ratio at seven process and passive corners and 30 mismatch
samples.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1. No single pivot meets process and mismatch
     - A gain trim about -344 C left 2.26 C of process at slow and 2.20 C of mismatch at three sigma.
       Process moves the gain and mismatch the offset, two unknowns for one trim point.
     - high
     - A budget per corner was written first (run record "Trim budget"). The controller holds the
       typical curve, a quadratic in the code, and the one-point trim scales the code about a pivot
       at -350 C, which leaves 0.18, 0.70 and 0.38 C of process at tt, slow and fast on the model
       sweeps of the plan's records. A two-point trim sets both words. With every leaf drawn the
       model bench leaves -0.25, 0.56 and -0.50 C after the trim at tt, slow and fast. Three
       attempts to shrink the mismatch term in the core are recorded (run record "Trim"); the
       mismatch rows still miss at 1.85 and 2.09 C on the compact core and stay on the pending list.
     - rows trim_error, trim_points, trim_mismatch and trim_mismatch_cold; the two-point residue
       printed as trim_two_point
   * - T2. Noise in the default mode exceeds the trim budget
     - One pair's offset noise, 3.84 LSB three sigma at tt, is frozen at every power-up and into
       the trim reading, which the trim scales by 1.25 at 120 C. The trim rows, from DC ratios and
       noiseless transients, cannot see it.
     - high
     - Trimming and the alert assume the averaged mode. The budget carries the noise terms of both
       modes.
     - run record "Trim budget"; project row calibration_noise_averaged
   * - T3. 256 pairs miss the noise row, and an average hides a bad pair
     - 4.04/sqrt(256) is 0.253 LSB at slow, slow noise averages less than a square root, and one
       saturated half conversion moves a mean of 256 pairs by about 28 counts, inside the window.
     - medium
     - k runs to 10, and the row integrates the spectra down to 1/(2^k T_pair) with the comb of the
       pairs' real timing: 0.105, 0.116 and 0.093 LSB at tt, slow and fast with 2^10 pairs (noise
       bench, estimate from .noise, every drawn leaf extracted). Each pair is accepted or rejected on its own before it enters
       the sum.
     - project row calibration_noise_averaged; logic bench, cases of a bad pair inside an average
   * - T4. Transistor rows at the ends alone can miss a peak inside the range
     - Three calibrated whole-circuit runs per corner are costly, and the study's figures are
       maxima over the whole range.
     - medium
     - The model carries the trimmed sweep in 1 C steps at every corner, and transistor conversions
       at -40 and 120 C with the controller in the loop check it.
     - rows trim_error and trim_points

Cases of the review of the drawn macro
--------------------------------------

The plan to draw every leaf and the macro's top cell was reviewed with the drawn core, its GDS and
its extraction. T5 is the plan's own case; the other five are faults found in the core's layout.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5. The wiring between blocks is judged nowhere
     - The models configuration lists leaves only, so no row saw RAMP, VTH, RST and EN between the
       blocks, while the core alone showed 10.3 fF from RAMP to NG and the calibration row sat at
       −1.31 LSB of ±2.
     - high
     - The top cell ``ladrem_analog`` places the drawn leaves round a wiring channel. RAMP runs
       between a VSSA shield and the VDDA riser and meets VTH only at the comparator's pins. It is
       listed only in its own configuration, with LVS against the leaves' netlists and
       ``ladrem_analog.spice``, and the convert bench on its flat extraction.
     - row top_calibration of ``signoff/ladrem_analog.toml`` at tt, slow and fast; its LEF check
   * - Metal over mirror channels differs by group
     - Metal1 stubs ran over their own gates to trunks at net-dependent offsets: 1.59 to 2.84 um² of
       the 10 um² gate by group, and 0.26 to 1.30 um² more of metal2 by row. 1 mV between the V
       and R groups moves V_PTAT/I_REF by about 3 C, and no model sees it.
     - high
     - The stubs turn down at the contact and run beside the channel, and every column carries all
       twelve trunk positions over the whole array, unused ones as floating lines. Every mirror gate
       now has 0 um² of metal1 and 1.56 um² of metal2 (measured from the GDS).
     - ``layout/ladrem_core.tcl``; core LVS and the planted mirror fault
   * - An empty third of the core and long bias lines
     - 13,100 of 41,366 um² empty, VPG at 274 fF and NG across the whole width. Start-up at slow was
       18.0 us on the extraction against 10.4 us on the schematic and the 20 us row.
     - medium
     - The width is set by the mirror, the pair sits under the nfet row and the tracks are short.
       The core is 176.8 by 181.5 um (32,096 um², 22% smaller). STARTB runs between VSSA shields
       with one drop.
     - row ptat_startup, 14.93 us at slow (startup bench, core extracted)
   * - RAMP beside the pair's gate line
     - RAMP ran beside NG for 110 um of channel, 10.3 fF, the largest coupling on RAMP.
     - medium
     - RAMP takes the second track from the bottom, between the VSSA track and a VSSA shield. RAMP to
       NG is under 0.1 fF.
     - core extraction; rows calibration and top_calibration
   * - Metal 4 over resistor bodies
     - The RBOT lead covered 43% of the last R_B2 unit, and the VHALF lead ran along the array over
       the edges of two units.
     - medium
     - The string ends that fall at the bottom run along lead tracks under the links and up a
       corridor beside the array. No metal2, metal3 or metal4 lies over a resistor body.
     - ``layout/ladrem_core.tcl``; rows nonlinearity and mismatch
   * - Shared VSSA return and shared substrate ring
     - MN1's source and R_B1's bottom ends returned through a VSSA path shared with other core
       currents, and the switches shared the substrate ring with the matched devices.
     - medium
     - The pair's sources and R_B1 return on a Kelvin track of their own that joins VSSA only at the
       port. The switch nfets sit in a guard ring of their own, and the switch pfets in two rings
       strapped to the nwell ring.
     - ``layout/ladrem_core.tcl``; core DRC and LVS
