First cut on the schematic
==========================

``signoff run signoff/ladrem.toml`` on the first cut, every cell from its schematic with estimated
wire loads, at the three corners of the locked rows. The verdict was SIGNOFF OPEN. This run is the
first attempt for every row that misses.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Unit
   * - conversion_typical
     - tt
     - -1.252
     - LSB
   * - calibration
     - tt
     - -1.252
     - LSB
   * - calibration
     - slow
     - -2.807
     - LSB
   * - calibration
     - fast
     - -3.483
     - LSB
   * - raw_error
     - tt
     - 5.108
     - LSB
   * - raw_error
     - slow
     - 4.788
     - LSB
   * - raw_error
     - fast
     - 5.035
     - LSB
   * - nonlinearity
     - tt
     - 0.8959
     - C
   * - nonlinearity
     - slow
     - 0.9128
     - C
   * - nonlinearity
     - fast
     - 0.8393
     - C
   * - vptat_ceiling
     - tt
     - 0.4776
     - V
   * - vptat_ceiling
     - slow
     - 0.4759
     - V
   * - vptat_ceiling
     - fast
     - 0.4809
     - V
   * - resolution
     - tt
     - 0.4307
     - C
   * - supply_sensitivity
     - tt temp=27
     - 1.028
     - C/V
   * - supply_sensitivity
     - slow temp=27
     - 0.7036
     - C/V
   * - supply_sensitivity
     - fast temp=27
     - 1.714
     - C/V
   * - mismatch
     - tt, sigma of 30 samples
     - 5.126
     - C
   * - active_current
     - tt
     - 2.336
     - uA
   * - idle_current
     - fast
     - 7.273
     - nA
   * - switch_leakage
     - fast
     - 0.01738
     - %
   * - ptat_startup
     - tt temp=-40
     - 10.87
     - us
   * - ptat_startup
     - slow temp=-40
     - 14.87
     - us
   * - ptat_startup
     - fast temp=-40
     - 8.538
     - us
   * - ctat_stability
     - tt
     - 85.54
     - deg
   * - ctat_stability
     - slow
     - 86.33
     - deg
   * - ctat_stability
     - fast
     - 84.14
     - deg
   * - nonlinearity_stretch
     - tt
     - 0.8959
     - C
   * - nonlinearity_stretch
     - slow
     - 0.9128
     - C
   * - nonlinearity_stretch
     - fast
     - 0.8393
     - C
   * - energy
     - tt
     - 324.5
     - pJ
   * - calibration_drift
     - tt
     - -2.802
     - LSB
   * - calibration_drift
     - slow
     - -2.246
     - LSB
   * - calibration_drift
     - fast
     - -3.615
     - LSB
   * - calibration_noise
     - tt
     - 4.016
     - LSB
   * - calibration_noise
     - slow
     - 4.325
     - LSB
   * - calibration_noise
     - fast
     - 3.659
     - LSB

Rows that miss
--------------

* **calibration**, attempt 1. The analog error of the calibrated code splits into twice the
  difference of the comparator's delays at the two thresholds and the ramp's own bend
  (2 N_half minus N_full of the crossings alone). From the convert runs above:

  ======  ==================  ==================  ===========  ============
  Corner  Delay at V_PTAT/2   Delay at V_PTAT     Ramp bend    Analog error
  ======  ==================  ==================  ===========  ============
  tt      3.84 counts         3.82 counts         0.22 count   -0.25 LSB
  slow    4.42 counts         3.48 counts         -0.06 count  -1.81 LSB
  fast    4.45 counts         3.85 counts         1.30 counts  -2.48 LSB
  ======  ==================  ==================  ===========  ============

  Without the comparator the ramp is straight within 0.01% at fast and 120 C, and with its RAMP
  input attached the upper half runs 0.15% faster (scratch ramp run, schematic), so the bend comes
  from the comparator's input.
* **mismatch**, attempt 1. Across the 30 samples V_PTAT spreads by 1.57% and I_REF by 1.23%, with a
  correlation of 0.75, so the ratio spreads by 1.03%, which is 5.1 C at 27 C.
* **calibration_drift**, attempt 1. d moves by 2.13 counts at tt, 1.23 at slow and 2.40 at fast
  from -40 to 120 C.
* **calibration_noise**, attempt 1. The estimate gives 1.34 LSB rms at tt, from 219 uV rms on V_PTAT,
  139 uV on V_PTAT/2 and 170 ppm on I_REF over one ramp, all above 1 kHz.
