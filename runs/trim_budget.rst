Trim budget
===========

This budget was written before any change to the circuit for the trim, from the records that
existed then. It splits the error that a part keeps after the one-point trim at 27 C (gain turned
about the pivot, -350 C) at -40 and 120 C, per corner. Each project row holds one part of it to
1.5 C: trim_error the process term from the model, trim_points the transistors with the
controller at the two ends, trim_mismatch the mismatch term.

Sources of the figures
----------------------

* Process: the model sweeps at tt, slow and fast in runs/ (model fitted to the extracted core with
  the comparator biased by three PTAT and two CTAT units, before the bias change of the drift
  row), run through the controller's curve and trim arithmetic (``ladrem/transfer.py``,
  ``ladrem/trim.py``) in a scratch script, worst over -40 to 120 C in 1 C steps.
* Mismatch: ``signoff sim signoff/ladrem.toml trim_mismatch --corner tt --samples 30``, extracted
  core, three sigma about the mean of the trimmed error at each end. It is taken at tt alone and
  counted at every corner.
* Calibration: the change of the code's analog error between 27 C and each end, from the
  transistor points in ``runs/convert_points.csv`` (convert bench, extracted core, old bias).
* Noise: the noise bench (estimate from .noise, extracted core), calibration noise record.
  In the default mode one pair's offset noise is frozen at each power-up, both at the trim and at
  the reading, and the trim reading's own noise is scaled by the trim: by (120 + 350)/(27 + 350)
  = 1.25 at 120 C.
* Quantisation: the code has one fractional bit, so a single reading is known to one count
  (about 0.4 C at tt); the output's step is a sixteenth of a degree and the gain word's 2^-16.

Degrees per count are 0.41 at tt, 0.32 at slow and 0.54 at fast (the model sweeps).

Budget before the design changes
--------------------------------

.. list-table::
   :header-rows: 1

   * - Term (worst of -40 and 120 C)
     - tt
     - slow
     - fast
     - Lever
   * - Process residue, typical line as transfer
     - 1.19 C
     - 2.75 C
     - 1.98 C
     - the typical curve as transfer
   * - Process residue, typical curve as transfer
     - 0.18 C
     - 0.70 C
     - 0.38 C
     - pivot (0.42 and 0.27 C at -344 C, which costs mismatch)
   * - Mismatch, three sigma
     - 2.34 C
     - 2.34 C
     - 2.34 C
     - a larger pair or more mirror units where the source is offset-like or turns the line
   * - Calibration residue (change from 27 C)
     - 0.03 C
     - 0.04 C
     - 0.03 C
     - none needed
   * - Offset noise, three sigma, default mode (one pair at the trim, scaled by 1.25, and one at
       the reading)
     - 2.5 C
     - 2.1 C
     - 2.9 C
     - 2^k averaged pairs (0.25 LSB, about 0.1 C, at k = 10)
   * - Reading noise, three sigma (the trim reading scaled by 1.25, and the reading)
     - 1.1 C
     - 0.9 C
     - 1.5 C
     - 2^m averaged readings (a quarter at m = 4)
   * - Quantisation, default mode (trim reading scaled by 1.25, and the reading)
     - 0.9 C
     - 0.7 C
     - 1.2 C
     - averaged readings, which the noise dithers
   * - Output and word steps
     - 0.04 C
     - 0.04 C
     - 0.04 C
     - none needed

In the default mode the noise and quantisation terms alone exceed 1.5 C, so trimming and the
alert assume the averaged mode (k = 10, m = 4). There the noise and quantisation terms fall to
about 0.4 C together, and the process residue with the curve meets the trim_error row at every
corner. The mismatch term is what the circuit must shrink: it is counted in full at every corner
and is 2.34 C against 1.5 C. Its attempts are recorded in the run record "Trim".
