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
