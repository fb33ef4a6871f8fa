Drawn macro
===========

Every leaf is drawn and extracted, and the top cell ladrem_analog places them. These are the runs
that took each drawing in, one bench at one corner at a time, before the whole of CI.

Compact core
------------

The core was redrawn for the five faults of the review of its layout (design review, cases of the
drawn macro). It is 176.81 by 181.52 um (32,096 um², against 41,366 um² before, 22% smaller), and
``signoff run signoff/ladrem_core.toml`` passes (DRC in Magic and KLayout, LVS, vptat_ceiling at
every corner, the planted mirror fault caught). Figures with the compact core extracted and the
other leaves from their schematics:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - slow
     - fast
     - Before
   * - startup, settle_us (−40 C)
     - 8.02
     - 14.93
     - 4.41
     - 18.0 at slow
   * - convert, error_lsb
     - −1.03
     - +1.03
     - −1.09
     - −1.27, −1.24, −1.31
   * - convert, supply_ua and energy_pj
     - 3.62, 427.7
     -
     -
     - 3.57, 422
   * - linearity, nonlinearity_c
     -
     - 0.726
     -
     - 0.73
   * - ramp, leakage_pct
     -
     -
     - 0.0197
     - 0.020
   * - ctat_loop, phase margin (deg)
     - 83.4
     - 84.9
     - 81.0
     - 81.2 at fast

Measured from the GDS (a scratch KLayout script, not committed), every mirror gate has 0 um² of
metal1 and 1.56 um² of metal2 over it, in every group and on the dummies. No metal2, metal3 or
metal4 lies over a resistor body. RAMP to NG is under 0.1 fF, and RAMP's largest coupling is
20.8 fF to VSSA.

Commands, one at a time::

   signoff run signoff/ladrem_core.toml
   signoff sim signoff/ladrem.toml startup --corner slow --out build/signoff/core-startup -j 1
   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/core-convert -j 1

and the same benches at the other corners, linearity at slow, ramp at fast and ctat_loop at each.

Leaves
------

Each drawn leaf has a configuration of kind analog with one row on that block alone, with its
limit set from the plan's budgets before the leaf was drawn. Extracted figures, from
``make CELL-signoff``:

.. list-table::
   :header-rows: 1

   * - Row (configuration)
     - Limit
     - tt
     - slow
     - fast
     - Schematic, tt / slow / fast
   * - delay_difference (comparator)
     - ±2.5 ns
     - 13.12
     - 15.52
     - 10.57
     - 11.96 / 13.89 / 9.60
   * - ramp_capacitance (ramp_cap)
     - 22.9 to 29.5 pF
     - 26.24
     - 29.48
     - 23.19
     - 26.00 / 29.24 / 22.95
   * - vth_settling (tap_select)
     - 10 us
     - 9.67
     - 11.65
     - 7.93
     - 9.54 / 11.51 / 7.81
   * - enable_delay (enable_latch)
     - 50 ns
     - 2.60
     - 4.71
     - 1.74
     - 1.06 / 1.70 / 0.77

The schematic column is without the estimated wire loads, which the drawn leaves no longer carry.
delay_difference and vth_settling missed on the schematic as well. The tap's filter is now 0.7 pF,
which meets vth_settling, and delay_difference stays on the pending list (run record "Threshold
source", which has the figures of both attempts). The comparator is 91.09 by 34.29 um, the ramp capacitor 141.27 by
155.66 um (26 units in a 5 by 6 array with dummy corners and a ring of dummy strips), the tap 26.07
by 40.67 um and the latch 47.90 by 23.40 um. The convert bench at tt with the comparator drawn gave
error_lsb −1.274, supply_ua 3.550 and energy_pj 420.9, and with the other three leaves drawn
−1.258, 3.561 and 424.2 (old core extracted in both).

Top cell
--------

``signoff run signoff/ladrem_analog.toml`` on the top cell with every leaf drawn: DRC clean in
Magic and KLayout, LVS against the leaves' netlists and ``ladrem_analog.spice`` matched, the LEF
check passed, and the row top_calibration (convert bench on the flat extraction of the top):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow
     - fast
   * - top_calibration (±2 LSB)
     - −1.011
     - +1.056
     - −1.087

The macro is 364.08 by 230.82 um (84,038 um² in LVS). The extraction puts 1.56 fF between RAMP and
VTH, of which 1.31 fF is inside the comparator's own drawing (its configuration's extraction).
