Calibration row
===============

The row holds the convert bench's error_lsb within ±2 LSB at tt, slow and fast. The figure is the
analog error of the calibrated code with one count of quantisation added to its magnitude, so the
analog error must stay under 1 LSB. Attempt 1 is the first cut, recorded in "First cut on the
schematic". Every figure below is from the schematic with estimated wire loads.

Attempt 2
---------

The comparator was reworked and tap_select was left as it was. The changes, with the failures
that led to them, are in the design notes under Comparator.

* The input pair is pfet_01v8, 8 by 2 um, instead of pfet_01v8_lvt, 24 by 4.2 um. It stays
  saturated from RAMP = 0 at every corner, so the ramp stays straight and the delay no longer
  depends on VTH.
* The tail carries 900 nA and the second stage 200 nA, twice the first cut's currents.
* MNGAIN is 2.4 by 0.6 um, strong enough that OUT2 rises only past the pair's balance.
* A CMOS inverter replaces the ratioed one, and the output has no positive feedback.

The runs:

.. code-block:: sh

   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/cmp-convert2t -j 1
   signoff sim signoff/ladrem.toml convert --corner slow,fast --out build/signoff/cmp-convert2 -j 2
   signoff sim signoff/ladrem.toml drift --corner tt,slow --out build/signoff/cmp-drift2 -j 2
   signoff sim signoff/ladrem.toml drift --corner fast --out build/signoff/cmp-drift2 -j 1

The bench's own time step moves the trip by up to 90 ns (design notes, Benches). To separate the
design from that error, each generated convert deck was also run with ``chgtol=1e-16`` added to
its ``.option`` line, by ``ngspice -b run.sp`` beside the generated ``cells.spice``, and measured
by ``SIGNOFF_DIR=<folder> SIGNOFF_VDD=<vdd> python3 -m ladrem.convert``. The drift decks were rerun
the same way, with the option in their header, and measured by the bench's own pair and figure
functions. For the present design a 10 ns maximum step gives the same figures within 0.002 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_lsb as run
     - Analog error as run
     - Analog error, chgtol 1e-16
     - First cut, chgtol 1e-16
   * - tt
     - 1.063
     - 0.063
     - −0.107
     - −0.225
   * - slow
     - −1.953
     - −0.953
     - −0.026
     - +0.212
   * - fast
     - −1.150
     - −0.150
     - −0.151
     - −3.373

The row is met at all three corners. As the bench stands, slow has no margin, and the −0.95 LSB
there is the step error, since the same deck reads −0.03 LSB with either finer setting. The same
decks with their print step changed to 90, 95 and 110 ns (which is also their maximum step) give
analog errors of −0.01, −0.18 and −1.18 LSB at tt, −2.22, −0.04 and +1.02 LSB at slow, and −0.15
LSB each at fast, so as the bench stands its figure at tt and slow depends on where the steps fall.

Other rows on the same netlist
------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - Run
   * - conversion_typical (LSB)
     - 1.063
     -
     -
     - convert
   * - raw_error (LSB)
     - 5.322
     - 5.832
     - 5.111
     - convert
   * - active_current (uA)
     - 2.867
     - 2.294
     - 3.671
     - convert
   * - idle_current (nA)
     -
     -
     - 7.369
     - convert
   * - energy, stretch (pJ)
     - 397.3
     - 302.5
     - 523.3
     - convert
   * - supply_sensitivity (C/V)
     - 0.194
     - 0.149
     - 0.940
     - supply, ``--at temp=27``
   * - resolution (C)
     - 0.435
     -
     -
     - resolution
   * - nonlinearity (C)
     - 0.896
     - 0.913
     - 0.839
     - linearity
   * - vptat_ceiling (V)
     - 0.4776
     - 0.4759
     - 0.4809
     - linearity
   * - ptat_startup (us)
     - 10.38
     - 14.16
     - 8.25
     - startup, ``--at temp=-40``
   * - ctat_stability (deg)
     - 85.54
     - 86.33
     - 84.14
     - ctat_loop
   * - mismatch (C, sigma of 30)
     - 5.126
     -
     -
     - mismatch, ``--samples 30``
   * - calibration_drift as run (LSB)
     - +1.563
     - −1.699
     - −1.387
     - drift
   * - calibration_drift, chgtol 1e-16 (LSB)
     - −1.662
     - −1.612
     - −1.582
     - drift, rerun
   * - calibration_noise (LSB)
     - 4.124
     - 4.441
     - 3.761
     - noise

The drift row was −2.80, −2.25 and −3.62 LSB in the first cut and is now met. The offset d moves
by 0.60, 0.59 and 0.51 count over −40 to 120 C at tt, slow and fast (chgtol 1e-16), mostly because
the delay grows with temperature, from 208 to 233 ns at tt. Supply sensitivity fell from 1.71 to
0.94 C/V at fast. The active current rose by 0.53 uA at tt, and the energy stretch row, already
missed, rose from 324.5 to 397.3 pJ. The noise estimate rose by 3% at tt. V_TH's noise density is
the same as with the first-cut comparator below 10 kHz and up to 10% higher above 100 kHz, where the
smaller pair puts less capacitance on VTH (219 against 225 uV rms above 1 kHz, noise bench deck at
tt with either comparator).

The rows other than calibration and drift came from these runs, with the convert runs above:

.. code-block:: sh

   signoff sim signoff/ladrem.toml supply --corner tt,slow --at temp=27 --out build/signoff/cmp-supply2 -j 2
   signoff sim signoff/ladrem.toml supply --corner fast --at temp=27 --out build/signoff/cmp-supply2 -j 1
   signoff sim signoff/ladrem.toml resolution --corner tt --out build/signoff/cmp-res2 -j 1
   signoff sim signoff/ladrem.toml linearity --corner tt,slow --out build/signoff/cmp-linearity -j 2
   signoff sim signoff/ladrem.toml linearity --corner fast --out build/signoff/cmp-linearity -j 1
   signoff sim signoff/ladrem.toml ctat_loop --corner tt,slow --out build/signoff/cmp-ctat_loop -j 2
   signoff sim signoff/ladrem.toml ctat_loop --corner fast --out build/signoff/cmp-ctat_loop -j 1
   signoff sim signoff/ladrem.toml startup --corner tt,slow --at temp=-40 --out build/signoff/cmp-startup -j 2
   signoff sim signoff/ladrem.toml startup --corner fast --at temp=-40 --out build/signoff/cmp-startup -j 1
   signoff sim signoff/ladrem.toml noise --corner tt,slow --out build/signoff/cmp-noise -j 2
   signoff sim signoff/ladrem.toml noise --corner fast --out build/signoff/cmp-noise -j 1
   signoff sim signoff/ladrem.toml mismatch --corner tt --samples 30 --out build/signoff/cmp-mismatch -j 2

Comparator noise
----------------

A .noise run of the comparator alone at tt, 27 C, with IBIAS at 204 nA and VTH at 0.368 V from
noiseless sources, and RAMP held at the trip by a servo that sets OUT2 to 0.6 V at DC only. The
gain from RAMP is 222 to OUT1 and 3.0e4 to OUT2, with the first pole at 50 kHz and OUT1's unity
gain at 79 MHz. The mirror load contributes about 80% of the noise power between 1 kHz and
2.5 MHz, and the pair the rest.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Input noise density at 1 kHz
     - 379 nV/√Hz
   * - Input noise density at 100 kHz
     - 118 nV/√Hz
   * - Integrated, 1 kHz to 1 MHz
     - 115 uV rms
   * - Integrated, 1 kHz to 2.5 MHz
     - 169 uV rms
   * - Integrated, 1 kHz to 10 MHz
     - 377 uV rms

The trip integrates the input over about one delay, so the band up to 1/(2 × 200 ns) = 2.5 MHz is
taken as the comparator's bandwidth for a ramp. The 169 uV is 0.53 count per crossing at tt, where
one count is 0.32 mV. The calibrated code combines three crossings (N − 2 N_half + N_full), so if
the crossings are independent this adds 1.3 LSB rms to the code, about as much as the 1.37 LSB of
the core's noise in the present estimate. This is an estimate from .noise, and it is not yet in the
noise bench.

The comparator's noise is now part of the noise bench, which records it in "Calibration noise".

On the whole circuit with the extracted core
--------------------------------------------

After the mismatch rework of the core, the drawn core and chgtol = 1e-16 in every simulation, the
clean-project run of the planted-fault check (``signoff run signoff/ladrem.toml --only faults``,
whole specification, extracted core, the other blocks from their schematics) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - calibration, error_lsb
     - -1.247
     - -1.222
     - -1.273
   * - analog error (LSB)
     - -0.247
     - -0.222
     - -0.273
   * - ramp_start_mv
     - -0.027
     - -0.025
     - -0.033

The first drawing of the reworked core read +2.14, +2.20 and +2.01 LSB, because the ramp started on
a pedestal of 0.4 to 0.65 mV from RSTB's coupling to IREF (design notes, Layout). The row is met.

Calibration drift
-----------------

The project row holds the error of a conversion at one of -40, 27 and 120 C with the offset taken
at another, with one count of quantisation added, within 2 LSB. Attempt 1 is the first cut (-2.80,
-2.25 and -3.62 LSB). Attempt 2 is the comparator above with the core of "Mismatch row".
Attempt 3, the present design, changes the comparator's bias.

.. list-table::
   :header-rows: 1

   * - Netlist and run
     - tt
     - slow
     - fast
   * - Old core, new comparator, chgtol 1e-16 (drift bench rerun above)
     - -1.662
     - -1.612
     - -1.582
   * - New core, schematic (``signoff sim signoff/ladrem.toml drift --corner tt,slow,fast``)
     - -1.912
     - -1.967
     - -1.765
   * - New core, extracted (clean-project run of the fault check)
     - -2.090
     - -2.151
     - -1.932

The worst case is the offset taken at 120 C and used at -40 C. d moves by 0.89, 0.94 and 0.76
count over the range, because the comparator's delay grows with temperature (178 ns at -40 C and
195 ns at 27 C at the V_PTAT tap, scratch transient of the extracted circuit, tt). The new core's
I_REF, of which IBCMP is a copy, has a tilt of +530 ppm/K against about +1300 before, so the
comparator's bias no longer rises enough with temperature to hold its delay. The extracted core
adds about -0.2 LSB that is common to every corner, the rest of the switches' charge on the ramp.

Doubling the comparator's bias inside it (a second MNPBIAS unit, scratch netlist) moved the drift
only from 0.94 to 0.85 count at slow and cost 1 uA, so it was not kept. A comparator bias with more
PTAT units (4 or 5 of the 5) would follow the delay, and a scratch run of an earlier core with 3
PTAT and 1 CTAT units took the drift row from -3.27 to -2.82 LSB at tt. It was not kept because the
ramp bench measures the switch leakage as IBCMP minus the ramp current, which needs IBCMP to be a
matched copy of I_REF. The next attempt is a comparator bias of PTAT units with a leakage bench that
does not rely on that copy.

Attempt 3
~~~~~~~~~

The comparator's delay grows with temperature at a fixed bias, and the bias was a copy of I_REF,
which is nearly flat, so nothing held the delay. Attempt 3 makes IBCMP five PTAT units instead of
three PTAT and two CTAT units, so that the bias rises with temperature. The units, the cascode
and the common centroid of the drawn core are unchanged, and the two CTAT units of IBCMP in the
mirror map become PTAT units.

The mix was chosen from two scratch runs before the change. A DC temperature sweep of the
schematic core with the comparator as load gave IBCMP for each mix, and a scratch comparator bench
(the comparator schematic alone, its bias from a current source, VTH from a source and the ramp
capacitor charged by a current source at I_REF) gave the delay against bias and temperature. The
delay goes as the bias to the power -0.44 to -0.47 at every corner and temperature. Delays at the
V_PTAT tap with the bias that each mix gives:

.. list-table::
   :header-rows: 1

   * - Corner, mix
     - IBCMP at -40 and 120 C (nA)
     - Delay at -40, 27 and 120 C (ns)
     - Spread (ns)
   * - tt, 3 PTAT + 2 CTAT
     - 202, 220
     - 178.7, 195.1, 217.1
     - 38.4
   * - tt, 4 PTAT + 1 CTAT
     - 190, 246
     - 184.3, 193.3, 206.6
     - 22.3
   * - tt, 5 PTAT
     - 178, 271
     - 190.4, 191.5, 197.8
     - 7.4
   * - slow, 3 PTAT + 2 CTAT
     - 182, 197
     - 216.4, 231.7, 254.9
     - 38.5
   * - slow, 5 PTAT
     - 158, 241
     - 232.2, 228.7, 233.1
     - 4.4
   * - fast, 3 PTAT + 2 CTAT
     - 232, 253
     - 146.6, 160.5, 179.5
     - 32.9
   * - fast, 5 PTAT
     - 207, 315
     - 155.0, 156.8, 163.0
     - 8.0

Four PTAT units would leave about half the spread (0.4 count of the 1 LSB room), so only five
PTAT units were tried. The drift bench on the schematic core at tt, run by hand with the scratch
netlist (``python3 -m ladrem.drift`` with SIGNOFF_HEADER and SIGNOFF_NETLIST set), gave -1.91 LSB
with the old bias and -1.33 LSB with five PTAT units, d moving by 0.89 and 0.31 count.

The change was then made in the mirror_bank schematic and in the core's mirror map. The core's
own configuration passes whole (``signoff run signoff/ladrem_core.toml``: LVS, DRC, extraction,
V_PTAT row and the planted layout fault). The drift bench with the extracted core:

.. code-block:: sh

   signoff sim signoff/ladrem.toml drift --corner tt,slow,fast -j 1 --out build/signoff/attempts-drift-base
   signoff sim signoff/ladrem.toml drift --corner tt,slow,fast -j 2 --out build/signoff/attempts-drift

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - d at -40, 27, 120 C (counts)
     - 3.75, 4.13, 4.65
     - 3.98, 4.07, 4.31
     - 4.53, 4.90, 5.46
     - 4.85, 4.87, 5.10
     - 3.09, 3.41, 3.85
     - 3.25, 3.34, 3.55
   * - drift_lsb
     - 0.894
     - 0.327
     - 0.937
     - 0.251
     - 0.758
     - 0.302
   * - analog_error_lsb
     - -1.090
     - -0.522
     - -1.151
     - -0.534
     - -0.932
     - -0.471
   * - error_lsb (row)
     - -2.090
     - -1.522
     - -2.151
     - -1.534
     - -1.932
     - -1.471

The row is met at every corner. The worst case is still the offset taken at 120 C, used at -40 C
(at 27 C on the slow corner). What remains is about 0.1 to 0.3 count of delay spread and the
-0.2 LSB of switch charge that the extracted core adds at every temperature.

The ramp bench read the switch leakage as IBCMP minus the ramp current, which needed IBCMP to be a
copy of I_REF. It now holds the ramp at 0 V, where the reset and dump switches have no voltage
across them, and at V_PTAT, and takes the difference of the two ramp currents as the leakage
(design notes, Benches). On the unchanged design it reads 0.0197% at fast against 0.0179% with the
copy (50.1 against 45.4 pA). The 4.7 pA between them is the cascoded mirror's own output
conductance over the 0.49 V swing, which this bench counts as leakage. At tt, where the switches
leak far less, the bench reads 0.004% (8.2 pA). The planted
leaky_reset_switch fault reads 0.517% with the new bench (scratch copy with the patch applied,
ramp bench, fast).

Other rows on the changed design, against the unchanged design run the same way from a scratch
copy of the committed project. Every figure is from the extracted core with the other blocks on
their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - calibration (LSB)
     - tt, slow, fast
     - -1.247, -1.222, -1.273
     - -1.266, -1.240, -1.311
   * - raw_error (LSB)
     - tt, slow, fast
     - 5.354, 5.436, 4.784
     - 5.337, 5.939, 4.738
   * - active_current (uA)
     - tt
     - 3.504
     - 3.566
   * - idle_current (nA)
     - fast
     - 5.43
     - 5.43
   * - energy, stretch (pJ)
     - tt
     - 414.7
     - 422.0
   * - supply_sensitivity (C/V)
     - tt, slow, fast at 27 C
     - 0.073, 0.035, 0.109
     - 0.029, 0.011, 0.065
   * - ptat_startup (us)
     - tt, slow, fast at -40 C
     - 12.12, 16.95, 9.15
     - 13.22, 18.02, 10.28
   * - ctat_stability (deg)
     - tt, slow, fast
     - 83.59, 85.08, 81.20
     - 83.52, 84.95, 81.20
   * - nonlinearity (C)
     - tt, slow, fast
     - 0.678, 0.726, 0.622
     - 0.678, 0.726, 0.622
   * - vptat_ceiling (V)
     - fast
     - 0.4852
     - 0.4852
   * - switch_leakage (%)
     - fast
     - 0.0179 (copy), 0.0197 (new bench)
     - 0.0197
   * - resolution (C)
     - tt
     - 0.406
     - 0.407
   * - mismatch (C, sigma of 30)
     - tt
     - 2.199
     - 2.199
   * - calibration_noise (LSB, 3 sigma)
     - tt, slow, fast
     - 3.870, 4.029, 3.468
     - 3.840, 4.038, 3.400

Every row that was met stays met. The start-up at slow lost 1.1 us of its 3 us margin, because
VPG now drives two more units (four gates of 0.5 by 20 um) and its line settles that much slower.
The active current rises by 62 nA at tt and by 0.42 uA at fast (convert bench), where the
comparator's bias at 120 C is 315 nA instead of 253 nA.

The runs, beside the drift runs above (the same commands in the scratch copy give the figures
before):

.. code-block:: sh

   signoff sim signoff/ladrem.toml convert --corner tt,slow,fast -j 2 --out build/signoff/attempts-convert
   signoff sim signoff/ladrem.toml supply --corner tt,slow,fast --at temp=27 -j 2 --out build/signoff/attempts-supply
   signoff sim signoff/ladrem.toml startup --corner tt,slow,fast --at temp=-40 -j 2 --out build/signoff/attempts-startup
   signoff sim signoff/ladrem.toml ctat_loop --corner tt,slow,fast -j 2 --out build/signoff/attempts-ctat_loop
   signoff sim signoff/ladrem.toml ramp --corner tt,slow,fast -j 2 --out build/signoff/attempts-ramp
   signoff sim signoff/ladrem.toml linearity --corner tt,slow,fast -j 2 --out build/signoff/attempts-linearity
   signoff sim signoff/ladrem.toml noise --corner tt,slow,fast -j 2 --out build/signoff/attempts-noise
   signoff sim signoff/ladrem.toml resolution --corner tt -j 2 --out build/signoff/attempts-resolution
   signoff sim signoff/ladrem.toml mismatch --corner tt --samples 30 -j 2 --out build/signoff/attempts-mismatch
