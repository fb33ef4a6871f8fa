Trim
====

The one-point trim at 27 C turns the gain about a pivot at -350 C, with the typical part's curve
as the transfer (run record "Trim budget"). What is left after it is mostly the core's mismatch,
which the trim_mismatch rows hold at 1.5 C at three sigma at -40 and 120 C. All figures here are
from ``signoff sim signoff/ladrem.toml trim_mismatch --corner tt --samples 30`` on the extracted
core unless a row says otherwise.

Attempt 1: the trim arithmetic
------------------------------

The typical curve replaced the line as the transfer, and the pivot was moved from -344 C (the
typical intercept) to -350 C. The process residue fell from 1.19, 2.75 and 1.98 C (line) to 0.18,
0.70 and 0.38 C at tt, slow and fast (model sweeps through the controller's arithmetic). The
mismatch term barely moves with the pivot: it is 2.05 C at -40 C and 2.34 C at 120 C, because the
samples' spread is an offset of the crossing, which a gain trim turns into a slope about the pivot.
A pivot far below -350 C would leave the mismatch of an offset trim (about 1.35 C) and the process
residue of one (over 20 C), so the pivot cannot buy the row alone.

Attempt 2: a larger core
------------------------

The PTAT pair, the mirror units and the CTAT diode were made larger in a first working copy of the
core. Its three sigma was 1.36 C at -40 C and 1.59 C at 120 C, still over the limit at the hot
end. The PTAT start-up took 11.1 us at slow, and the drift bench at slow read -2.27 LSB with its
20 ns step (-1.58 LSB with a 10 ns step). The sources of this copy were overwritten by attempt 3
and are not kept.

Attempt 3: standard-threshold mirrors at four times the current
---------------------------------------------------------------

The mirror units on VPG became pfet_01v8 (threshold mismatch 5.86 mV um against 10.9 for
pfet_01v8_lvt at the same area), 32 units a branch instead of eight. The pair went from 2:16 to
8:64 devices, R_B1 from four units to one, so each branch carries about 1.4 uA instead of 350 nA,
and the CTAT diode became 64 low-threshold units. The core passed DRC and LVS in signoff at
94,990 um2 (41,366 um2 before).

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - Before
     - Attempt 3
     - Limit
   * - trim_mismatch_cold, tt, 30 samples
     - 2.05 C
     - 1.31 C
     - 1.5 C
   * - trim_mismatch, tt, 30 samples
     - 2.34 C
     - 1.41 C
     - 1.5 C
   * - Active current, convert bench, tt
     - 3.57 uA
     - 7.41 uA
     - 8 uA
   * - Active current, convert bench, fast
     - not recorded here
     - 10.3 uA
     - none at fast
   * - Conversion error, convert bench, tt
     - within the row
     - -1.24 LSB
     - the row's
   * - PTAT start-up, slow
     - within the row
     - 14.2 us
     - the row's
   * - Drift, slow, 10 ns step
     - within the row
     - -1.29 LSB
     - the row's

The mismatch rows were met, but the convert bench at slow failed its own consistency check. The
final conversion counted one count more than the full calibration conversion with the same
timing, so the code's error (1.055 LSB) and the analog error (-0.213 LSB) disagreed. That run used
the convert deck of that time, with a 100 ns largest step, and its cause was not found. The
mismatch, supply, CTAT loop, noise, leakage, idle current and model rows were not run on this
core. It also doubles the active current, and so the energy, which already misses its stretch
row, and more than doubles the core's area.

Attempt 3 was not taken. The core stays as it was before these attempts, and both trim_mismatch
rows stay in the pending list with the figures of attempt 1, after three recorded attempts. The
mismatch bench computes the one-point trim alone, so the two-point trim's effect on the spread has
not been measured.
