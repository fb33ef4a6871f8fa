Mismatch row
============

The row takes the temperature that the core's DC ratio V_PTAT/I_REF gives at 27 C in each of 30
fixed-seed mismatch samples at tt, and holds its sigma to the specification's 4 C. We aim at 3.3 C
so that the spread of a 30-sample estimate stays inside the limit.

Attempt 1 is the first cut (First cut on the schematic, Rows that miss): 5.13 C, with V_PTAT
spreading by 1.57%, I_REF by 1.23%, a correlation of 0.75 and the ratio by 1.03%.

Attempt 2
---------

Two changes carry the row. The tilt of I_REF fell from about +1200 to +530 ppm/K, which raises the
ratio's relative slope from 0.0020/K to 0.0027/K, and the pfet_01v8_lvt mirror unit became two
0.5/20 devices in series in place of one 1/20 device. The rest of the design follows from them.

* The drain junctions on the 8x side of the pair leaked about 1.4 nA of 250 nA at 120 C, which
  had forced the large tilt. The pair units have two fingers and MNC2 is 12/0.5, so the tilt could
  fall to +530 ppm/K with the nonlinearity at 0.62 to 0.73 C. R_B2 is 55 units.
* The longer units slowed the gate line VPG. The ptat_gen branches have eight units each (about
  350 nA), with R_B1 as two parallel strings of eight, and the pair is 2 and 16 units so that its
  inversion level stays as it was. The start-up copy is 0.42/20 and CS is 7 by 7 um.
* I_V is eight units into 22 units of R_PTAT, with the mid-tap at 11. I_REF and IBCMP are each 3
  PTAT and 2 CTAT units. The cascode of the M1 bias was removed and the VNC diode is two long nfets.
* The ramp capacitor is 26 units of 1 pF.

The mirror units now carry 44 nA (PTAT) and 39 nA (CTAT) at tt and 27 C. I_REF is 202.7, 210.7 and
220.6 nA at -40, 27 and 120 C (tt), and V_PTAT spans 0.291 to 0.483 V. The V_PTAT tap has a source
impedance of 1.05 Mohm and the V_PTAT/2 tap 0.52 Mohm at 27 C, against 1.81 and 0.91 Mohm before
(scratch operating points, tt, schematic).

A linearised sensitivity run at tt (a 1 mV step in series with each gate, scratch deck, schematic)
splits the ratio's spread as follows. It overestimates the sampled spread by about a quarter.

.. list-table::
   :header-rows: 1

   * - Group
     - First cut
     - Attempt 2
   * - I_V output units (MV)
     - 5.0 C
     - 1.7 C
   * - I_REF output units (MR)
     - 5.0 C
     - 2.2 C
   * - PTAT diode units (MP2)
     - 1.9 C
     - 0.9 C
   * - CTAT diode units (MD)
     - 1.3 C
     - 1.0 C
   * - Pair, 1x side (MN1)
     - 0.7 C
     - 0.5 C
   * - All devices
     - 7.5 C
     - 3.2 C

Result on the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - mismatch (sigma of 30 samples)
     - 2.51 C
     -
     -
   * - nonlinearity
     - 0.678 C
     - 0.727 C
     - 0.621 C
   * - vptat_ceiling
     - 0.4827 V
     - 0.4811 V
     - 0.4852 V
   * - resolution
     - 0.403 C
     -
     -
   * - supply_sensitivity (27 C)
     - 0.965 C/V
     - 0.669 C/V
     - 1.606 C/V
   * - ptat_startup (-40 C)
     - 10.6 us
     - 9.98 us
     - 9.07 us
   * - ctat_stability
     - 84.4 deg
     - 85.7 deg
     - 82.5 deg
   * - switch_leakage
     -
     -
     - 0.0179 %
   * - calibration
     - -1.234 LSB
     - 1.098 LSB
     - -3.150 LSB
   * - raw_error
     - 4.99 LSB
     - 5.26 LSB
     - 4.57 LSB
   * - active_current
     - 2.96 uA
     -
     -
   * - idle_current
     -
     -
     - 5.17 nA
   * - energy (stretch)
     - 351.7 pJ
     -
     -
   * - calibration_noise (estimate)
     - 2.90 LSB
     - 2.95 LSB
     - 2.81 LSB
   * - calibration_drift
     - -3.27 LSB
     - -2.20 LSB
     - -3.34 LSB

In the 30 samples V_PTAT spreads by 0.81%, I_REF by 0.76%, with a correlation of 0.64, and the
ratio by 0.67%. Seeds 31 to 100, run as single operating points in a scratch deck with the same
models, give 2.48 C. The row is met, so there is no third attempt.

calibration_drift moved from -2.80 to -3.27 LSB at tt (first cut -2.25 at slow and -3.62 at fast).
IBCMP is a copy of I_REF and now has its +530 ppm/K tilt instead of about +1200, so the comparator
is slower when hot and d moves by 2.8 counts over the range at tt. A scratch variant with IBCMP of 3
PTAT and 1 CTAT units (about 196 nA, with a larger PTAT share) gave -2.82, -2.39 and -2.91 LSB on the drift
bench, but it breaks the ramp bench, which needs IBCMP to be a copy of I_REF.

The startup bench also gives wake_us of 12.7, 8.8 and 11.9 us and wake_iref_us of 22.6, 21.2 and
21.7 us at tt, slow and fast (-40 C). I_REF now comes to 0.01% slightly after the 20 us of SEN,
where the first cut took 12 to 14 us. The remaining excess decays with about 3 us, which moves a
crossing by well under 0.01 LSB.

Commands, from the worktree after ``make schematics netlists cosim``:

.. code-block:: sh

   signoff sim signoff/ladrem.toml mismatch --corner tt --samples 30 --out build/signoff/core-final-mismatch -j 2
   signoff sim signoff/ladrem.toml linearity --corner tt,slow,fast --out build/signoff/core-final-linearity -j 2
   signoff sim signoff/ladrem.toml resolution --corner tt --out build/signoff/core-final-resolution -j 1
   signoff sim signoff/ladrem.toml supply --corner tt,slow,fast --at temp=27 --out build/signoff/core-final-supply -j 2
   signoff sim signoff/ladrem.toml startup --corner tt,slow,fast --at temp=-40 --out build/signoff/core-final-startup -j 2
   signoff sim signoff/ladrem.toml ctat_loop --corner tt,slow,fast --out build/signoff/core-final-ctat_loop -j 2
   signoff sim signoff/ladrem.toml ramp --corner fast --out build/signoff/core-final-ramp -j 1
   signoff sim signoff/ladrem.toml convert --corner tt,slow --out build/signoff/core-final-convert -j 2
   signoff sim signoff/ladrem.toml convert --corner fast --out build/signoff/core-final-convertf -j 1
   signoff sim signoff/ladrem.toml noise --corner tt,slow,fast --out build/signoff/core-final-noise -j 2
   signoff sim signoff/ladrem.toml drift --corner tt,slow,fast --out build/signoff/core-final-drift -j 2

Variants that were rejected
---------------------------

These were scratch runs on netlist copies, not sign-off runs.

* Three 1/20 devices in series per unit, with the core at 200 nA a branch, gave 1.7 C over the same
  30 seeds, but V_PTAT took about 50 us to settle after EN because the loop's time constant was
  9 us.
* Two 0.5/20 devices per unit with the core at 200 nA a branch gave 2.7 C, and the PTAT start-up
  settled in 22 to 25 us at -40 C, over the 20 us row.
* 23 pF of ramp capacitor met the aim of 0.46 C per count (0.454), but the supply sensitivity at
  fast rose to 1.82 C/V.
