Calibration noise
=================

The project row holds three sigma of the noise stored in the offset d = 2 N_half - N_full at 0.25
LSB. It is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
are silent in a transient. Attempt 1 is the first cut, recorded in "First cut on the schematic":
4.0, 4.3 and 3.7 LSB at tt, slow and fast, from V_PTAT, V_PTAT/2 and I_REF noise added as if
independent and without the comparator.

Attempt 2
---------

The bench was rebuilt and the design is the present one (comparator of runs/calibration.rst, core of
runs/mismatch.rst, drawn and extracted).

The noise bench now takes C V_TH / I_REF as one output of .noise at each tap, through noiseless
controlled sources, so that the part of V_TH and I_REF that comes from the same VPG line cancels as
it does in the crossing. Separate runs of V_TH, I_REF, both tap nodes and their difference give the
cross-spectra. V_TH is weighted by the comparator's average over its own delay and I_REF by the
ramp's average over the ramp, and the two calibration conversions are taken at their real distance
in time (the half conversion's delay, SETTLE and the full ramp), so that slow noise common to both
cancels. A second comparator, biased by a second core and fed from quiet sources, is set to its
trip point by bisection, and its input noise at both thresholds is added, averaged over its delay,
which the same bench measures on a ramp of the real slope.

The averaging over the delay was checked in the time domain. A transient of the comparator alone
at tt, biased at 210 nA, with a seeded random source of 1 mV per 5 ns step in series with its
input and 201 ramps through its threshold at 7.9 mV/us, gave a trip time spread of 21.9 ns. The
same noise record averaged over windows of 160 ns, the comparator's delay there, spreads by
176 uV, which is 22.3 ns on that ramp (scratch deck, comparator schematic, tt).

Figures of the clean-project run of the planted-fault check (``signoff run signoff/ladrem.toml
--only faults``, extracted core, the other blocks from their schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - three_sigma_lsb
     - 3.87
     - 4.03
     - 3.47

From the same bench on the schematic core (``signoff sim signoff/ladrem.toml noise --corner
tt,slow,fast``), the parts of sigma:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - slow
     - fast
   * - V_TH and I_REF (threshold_sigma_lsb)
     - 0.68
     - 0.77
     - 0.55
   * - comparator (comparator_sigma_lsb)
     - 1.11
     - 1.11
     - 1.02
   * - comparator input noise over its delay (uV rms)
     - 201
     - 155
     - 253
   * - comparator delay (ns)
     - 161
     - 186
     - 142

The mirrors' flicker noise, which the first estimate blamed, largely cancels in the crossing time.
What remains is white. The comparator integrates its input over its delay, so its timing noise is
set by the capacitance it integrates on, about kT/C, and a faster comparator has a wider band for
the same noise. A scratch variant with four times the filter capacitor on VTH and longer mirror
loads in the comparator took the threshold part from 1.14 to 0.73 LSB at tt (with the first merged
core) and moved the comparator part from 1.34 to 1.39 LSB (scratch netlists, tt).

The row needs sigma under 0.083 LSB, about 16 times less than now. Within the 8 uA of the active
current no comparator does that by capacitance and current, so the remaining path is to average
about 250 calibration pairs in the controller, which changes its sequence and lengthens the
start-up calibration to about 40 ms. That is an architecture change and must be reviewed before it
is built. The row stays open.

Attempt 3
---------

Attempt 2 left two parts, the comparator's own white noise averaged over its delay and the tap's
thermal noise, and said that both are set by capacitance and current. Attempt 3 tests that with two
scratch variants of the present design (IBCMP of five PTAT units, "Calibration row", attempt 3
of Calibration drift), each run through the noise bench at tt from a scratch copy of the project's
configuration under build/ in which one cell points at a scratch netlist:

* comparator bias doubled: MNBIAS has two units instead of four, so the PBIAS branch, the tail and
  the second stage all carry twice their current (about 3 uA in the comparator instead of 1.5 uA,
  which is 6.75 times IBCMP by the mirror ratios);
* tap filter quadrupled: four cap_mim_m3_1 units of 22.21 by 22.21 um on VTH instead of one (about
  4 pF instead of 1 pF).

.. code-block:: sh

   signoff sim signoff/ladrem.toml noise --corner tt,slow,fast -j 2 --out build/signoff/attempts-noise
   signoff sim build/attempts/noise/ladrem_cmp2x.toml noise --corner tt -j 1 --out build/signoff/attempts-noise-cmp2x
   signoff sim build/attempts/noise/ladrem_tap4c.toml noise --corner tt -j 1 --out build/signoff/attempts-noise-tap4c

The threshold part was split further by a scratch script that calls the bench's own functions
on the same spectra with the I_REF spectrum or the V_TH spectra set to zero.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Present design
     - Bias doubled
     - Tap filter x4
   * - three_sigma_lsb
     - 3.840
     - 3.640
     - 3.561
   * - comparator_sigma_lsb
     - 1.101
     - 1.020
     - 1.101
   * - comparator input noise over its delay, V_PTAT tap (uV rms)
     - 199.9
     - 184.9
     - 199.9
   * - comparator delay, V_PTAT tap (ns)
     - 157.3
     - 107.9
     - 157.3
   * - threshold_sigma_lsb
     - 0.652
     - 0.657
     - 0.442
   * - V_TH alone, I_REF silent (LSB)
     - 0.658
     - 0.664
     - 0.451
   * - I_REF alone (LSB)
     - 0.193
     - 0.193
     - 0.193
   * - V_TH at the V_PTAT tap through the comparator's average (uV rms)
     - 161.1
     - 161.7
     - 113.7

The same bench on the three corners gives 3.840, 4.038 and 3.400 LSB, against 3.870, 4.029 and
3.468 LSB before the bias change ("Calibration row", Calibration drift).

The estimate scales as the analysis says, but more weakly than plain kT/C:

* Twice the bias shortens the delay by 31% and lowers the comparator's input noise by only 7.5%,
  because the band that the comparator averages over widens as its noise density falls. The
  comparator part goes as the bias to the power -0.11.
* Four times the filter lowers V_TH's noise by 29%, not the 50% of kT/C, because part of it lies
  below the filter's pole, where the mirror's I_V noise through R_PTAT is not filtered and does not
  cancel over the 60 us between the two calibration conversions. The threshold part goes as the
  capacitance to the power -0.28. I_REF's share, 0.19 LSB, does not depend on the tap.

The row needs sigma under 0.083 LSB. With one calibration pair, and the exponents above taken
beyond the doubling and quadrupling that were run:

* Current. The 8 uA limit leaves 4.4 uA at tt beyond the present 3.57 uA, so the comparator can
  grow about four times, to about 5.9 uA, which takes its part from 1.10 to about 0.94 LSB. The
  comparator part alone would need more than 10^9 times its current to reach 0.083 LSB.
* Capacitance. A 100 pF tap filter, 49 300 um² of MIM and more than the whole drawn core
  (41 366 um²), takes the threshold part from 0.65 to about 0.18 LSB. Bringing the threshold part
  alone to 0.083 LSB would take about 1.5 nF.
* Both together leave sigma near 0.96 LSB, or 2.9 LSB at three sigma against 0.25.

The row therefore stays out of reach with one calibration pair. Both parts are white above a few
kilohertz, so averaging pairs divides sigma by the square root of their number, and the present
1.28 LSB sigma needs about 240 pairs. At about 108 us a pair at tt (two SETTLE times and the two
ramps of the convert bench) that lengthens the start-up calibration to about 26 ms, and it changes
the controller's sequence, which the specification fixes at one V_PTAT/2 and one V_PTAT
conversion.
