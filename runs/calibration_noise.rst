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

Averaged mode
-------------

The controller gains a mode that averages 2^k calibration pairs (k = 0 to 10) and 2^m readings
(m = 0 to 4). Pairs run back to back, and so do readings. Each conversion takes one launch cycle,
SETTLE (400 cycles with SEN high), the ramp to its threshold and the comparator's delay, and about
three cycles of synchroniser latency and finish. A pair therefore lasts::

   T_pair = 2 (SETTLE + 4) / 20 MHz + t_ramp,half + t_delay,half + t_ramp,full + t_delay,full

and a reading lasts T_read = (SETTLE + 4) / 20 MHz + t_ramp,full + t_delay,full, with t_ramp =
C_RAMP V_TH / I_REF at the operating point. The project row calibration_noise_averaged holds three
sigma of d averaged over 2^10 pairs at 0.25 LSB. The row calibration_noise keeps one pair and stays
missed.

Method
~~~~~~

Every .noise run of the noise bench now sweeps from 1 Hz to 100 MHz at 20 points per decade, on
one grid shared by all runs, so that the spectra reach below 1/(2^10 T_pair), about 9 Hz. A run
still takes 4.5 to 5 minutes, most of it in the comparator's bisection.

We start from the one-pair density of d. It is the density that the one-pair figure integrates
(V_TH and I_REF at both taps with their cross terms, and the two crossings apart by their gap, here
with the four overhead cycles), plus the comparator's input noise at both thresholds. The
comparator is one device seen at two times, so its two spectra are taken as fully coherent, and
only the part slower than the gap cancels in 2 N_half - N_full. The density is multiplied by the
comb of the mean, \|sin(pi f N T_pair) / (N sin(pi f T_pair))\|^2, and integrated from
1/(N T_pair). Noise slower than the whole average is drift of the stored offset and is not counted.

The comb's lobes at multiples of 1/T_pair are 1/(N T_pair) wide. Up to 64/T_pair the spectra are
interpolated log-log onto a linear grid of 16 points per lobe width, aligned to the lobes. Above it
the comb's mean 1/N stands in, on a linear grid of 16 points per 1/T_pair, which still resolves the
ripple that the gap between the crossings puts on the density. The readings use the same method
with T_read, from 1/(2^m T_read).

The measurement tests check the integral against a flat density (1/N of it), a density that peaks
on every lobe, the lag sum of a Lorentzian and the closed form of a 1/f density, each within 0.1%.
They also check that white noise averages as 1/N within 1% for k = 0 to 10, that a 1/f density
gains less than sqrt(N) and depends on the lower limit, and that slow comparator noise leaves v in
d rather than 3v or the sum of two independent crossings.

Every figure below is an estimate from .noise, because ngspice has no periodic noise analysis.

Runs
~~~~

.. code-block:: sh

   make all
   make python-test
   signoff sim signoff/ladrem.toml noise --corner tt --out build/sim-tt
   signoff sim signoff/ladrem.toml noise --corner slow --out build/sim-slow
   signoff sim signoff/ladrem.toml noise --corner fast --out build/sim-fast

Each is one run of the noise bench with the extracted core and the other cells from their
schematics. A working run at tt before the row was added (``--out build/sim``) gave the same
figures.

Averaged offset
~~~~~~~~~~~~~~~

Three sigma of d in LSB, averaged over 2^k pairs (averaged_k<K>_three_sigma_lsb, and
averaged_three_sigma_lsb for k = 10):

.. list-table::
   :header-rows: 1

   * - Pairs (2^k)
     - tt
     - slow
     - fast
   * - 1
     - 3.755
     - 3.931
     - 3.375
   * - 2
     - 2.692
     - 2.831
     - 2.414
   * - 4
     - 1.907
     - 2.006
     - 1.710
   * - 8
     - 1.350
     - 1.420
     - 1.210
   * - 16
     - 0.955
     - 1.004
     - 0.856
   * - 32
     - 0.675
     - 0.710
     - 0.605
   * - 64
     - 0.478
     - 0.502
     - 0.428
   * - 128
     - 0.338
     - 0.355
     - 0.303
   * - 256
     - 0.239
     - 0.251
     - 0.214
   * - 512
     - 0.169
     - 0.178
     - 0.152
   * - 1024
     - 0.120
     - 0.126
     - 0.107

The row is met at every corner, with 0.120, 0.126 and 0.107 LSB at tt, slow and fast. The fewest
pairs that meet 0.25 LSB at every corner are 2^9. With 2^8 pairs tt and fast meet and slow reads
0.251 LSB.

With k = 0 the figure is 3.755 LSB at tt, against 3.840 LSB for the one-pair row. Integrating the
same density from 100 Hz instead of 1/T_pair gives 3.809 LSB, so most of the difference is the
lower limit. The remaining 1% is the grid. The one-pair figure integrates on the bench's
logarithmic grid, whose points are 12% apart, and that does not resolve the ripple of
cos(2 pi f gap), whose period is near 15 kHz. On the dense grid the one-pair threshold part is
0.633 LSB rather than 0.652 LSB at tt (scratch script calling the bench's own functions on the tt
run). Taking the comparator as coherent moves the k = 0 comparator part by less than 0.1%. The one-pair row keeps its
recorded band and gap.

Averaging gains nearly sqrt(N). At k = 10 the figure lies 1.7% to 2.7% above the k = 0 figure over
32 (0.120 against 0.117 LSB at tt). The variance left at k = 10, tt, by band and
source (scratch script as above):

.. list-table::
   :header-rows: 1

   * - Band
     - V_TH and I_REF (LSB^2)
     - comparator (LSB^2)
   * - 9 Hz to 4.6 kHz
     - 5.2e-8
     - 1.09e-5
   * - 4.6 to 587 kHz
     - 3.68e-4
     - 2.21e-4
   * - 587 kHz to 100 MHz
     - 3.8e-5
     - 9.56e-4

The comparator's input noise, nearly all of it white and averaged over its delay, is 74% of what
remains, and V_TH and I_REF are the rest. The band below 1/(2 T_pair), where the comparator's
flicker noise lies, holds 0.7% of it. At slow and fast the comparator's share is 70% and 76%, and
the lowest band holds 0.9% and 0.5%.

Timing
~~~~~~

The ready time counts the default pair and then the 2^k averaged pairs, all back to back from the
first launch after reset (ready_k<K>_ms). The reset synchroniser and the CLEAR state ahead of the
first launch are not counted.

.. list-table::
   :header-rows: 1

   * - Time
     - tt
     - slow
     - fast
   * - T_pair (us)
     - 108.99
     - 110.50
     - 106.57
   * - T_read (us)
     - 65.87
     - 66.86
     - 64.27
   * - ready, k = 0 (ms)
     - 0.218
     - 0.221
     - 0.213
   * - ready, k = 1 (ms)
     - 0.327
     - 0.331
     - 0.320
   * - ready, k = 2 (ms)
     - 0.545
     - 0.552
     - 0.533
   * - ready, k = 3 (ms)
     - 0.981
     - 0.994
     - 0.959
   * - ready, k = 4 (ms)
     - 1.853
     - 1.878
     - 1.812
   * - ready, k = 5 (ms)
     - 3.597
     - 3.646
     - 3.517
   * - ready, k = 6 (ms)
     - 7.084
     - 7.182
     - 6.927
   * - ready, k = 7 (ms)
     - 14.059
     - 14.254
     - 13.748
   * - ready, k = 8 (ms)
     - 28.010
     - 28.397
     - 27.388
   * - ready, k = 9 (ms)
     - 55.911
     - 56.684
     - 54.670
   * - ready, k = 10 (ms)
     - 111.713
     - 113.258
     - 109.234

Reading in degrees
~~~~~~~~~~~~~~~~~~

One count is worth (T + 344 C) / counts at the operating point, where counts is C_RAMP V_PTAT /
I_REF times 20 MHz and -344 C is where the least-squares line through the typical transfer from
-40 to 120 C reaches zero code. reading_sigma_c is the one-reading figure (reading_sigma_lsb, from
100 Hz) in degrees. The means of 2^m readings (reading_m<M>_sigma_c) start at 1/(2^m T_read), so the
mean of one reading reads a little lower (0.246 against 0.257 C at tt). The step
(reading_m<M>_step_c) is the larger of that rms and the quantisation of the mean, 0.5/2^m count in
degrees.

.. list-table::
   :header-rows: 1

   * - Reading
     - tt
     - slow
     - fast
   * - degrees per count (C)
     - 0.4075
     - 0.3271
     - 0.5279
   * - one reading, 100 Hz up (reading_sigma_c)
     - 0.257
     - 0.222
     - 0.296
   * - mean of 1, rms (C)
     - 0.246
     - 0.210
     - 0.285
   * - mean of 1, step (C)
     - 0.246
     - 0.210
     - 0.285
   * - mean of 2, rms (C)
     - 0.179
     - 0.153
     - 0.207
   * - mean of 2, step (C)
     - 0.179
     - 0.153
     - 0.207
   * - mean of 4, rms (C)
     - 0.127
     - 0.109
     - 0.146
   * - mean of 4, step (C)
     - 0.127
     - 0.109
     - 0.146
   * - mean of 8, rms (C)
     - 0.090
     - 0.077
     - 0.104
   * - mean of 8, step (C)
     - 0.090
     - 0.077
     - 0.104
   * - mean of 16, rms (C)
     - 0.064
     - 0.054
     - 0.073
   * - mean of 16, step (C)
     - 0.064
     - 0.054
     - 0.073

The rms is larger than the quantisation at every m and corner, so the step is the noise. The
temperature word's own sixteenth of a degree (0.0625 C) is finer than the quantisation only for
m = 0 and 1 at tt and slow, and for m = 0 to 2 at fast. With 16 readings the rms, 0.054 to
0.073 C, is close to that sixteenth.

Not done
~~~~~~~~

The timing is the controller's intended sequence and has not been checked against its RTL. The
averaged figures were not checked in the time domain. The whole configuration has since run
through ``signoff run`` in CI on a clean clone, which gave the same calibration_noise_averaged
figures, 0.120, 0.126 and 0.107 LSB at tt, slow and fast.
