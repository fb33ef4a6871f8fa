Extracted core in the whole circuit
===================================

The drawn core (ptat_gen, ctat_gen, mirror_bank and ramp_switch in one cell) passes its own analog
configuration. Its wiring capacitance on the gate lines and on STARTB sets the start-up, so the
rows that the core decides were also run with the extracted core in place of the four leaves.

The runs use a scratch copy of the project's configuration under build/, not committed. It adds
``name = "ladrem"``, replaces the four leaf cells by one cell ladrem_core with the schematic
build/xschem/ladrem_core.spice, the layout build/layout/ladrem_core.gds and ``parasitics = "c"``,
and lists ladrem_core in place of the four leaves in the drift bench's cells. The other cells stay
on their schematics.

Result
------

The drawn core is 239.0 by 173.1 um (41366 um²), with 2220 fF of extracted wiring capacitance.
The largest signal nets are VPG (274 fF), NG (154 fF), VCG (133 fF), NR (113 fF) and VPC (85 fF).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - ptat_startup (-40 C), extracted
     - at most 20 us
     - 9.89 us
     - 15.73 us
     - 5.92 us
   * - ptat_startup (-40 C), schematic
     - at most 20 us
     - 9.16 us
     - 10.39 us
     - 7.41 us
   * - nonlinearity
     - at most 1.5 C
     - 0.678 C
     - 0.726 C
     - 0.622 C
   * - vptat_ceiling
     - at most 0.5 V
     - 0.4827 V
     - 0.4811 V
     - 0.4852 V
   * - ctat_stability
     - at least 60 deg
     - 83.6 deg
     - 85.1 deg
     - 81.2 deg
   * - switch_leakage
     - at most 0.1 %
     -
     -
     - 0.0179 %

Every row is met. The slow start-up is 5.3 us longer than on the schematic. Scratch runs of the
slow case with the extracted capacitance of one net removed give 13.3 us without VPG's and
14.7 us without STARTB's, so VPG's wiring accounts for most of what is left. The nonlinearity and
V_PTAT are DC figures and equal the schematic's.

The first arrangement of the redrawn core, with STARTB across the block and the generator's
full-length gate contacts on the mirror devices, gave 16.04 us at tt, 20.88 us at slow and
12.74 us at fast (Design notes, Layout).

Commands, from the worktree after ``make netlists core-schematic core-layout``:

.. code-block:: sh

   signoff run signoff/ladrem_core.toml
   signoff sim build/extracted/ladrem.toml startup --corner tt,slow,fast --at temp=-40 --out build/signoff/lay2-startup -j 2
   signoff sim build/extracted/ladrem.toml linearity --corner tt,slow,fast --out build/signoff/lay2-linearity -j 2
   signoff sim build/extracted/ladrem.toml ctat_loop --corner tt,slow,fast --out build/signoff/lay2-ctat_loop -j 2
   signoff sim build/extracted/ladrem.toml ramp --corner fast --out build/signoff/lay2-ramp -j 1
   signoff sim signoff/ladrem.toml startup --corner tt,slow,fast --at temp=-40 --out build/signoff/lay2-startup-sch -j 2
