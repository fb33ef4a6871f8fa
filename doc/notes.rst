Design notes
============

Each entry is a failure we met, with its cause and the fix now in the design. Figures name the run
that showed them.

Core
----

* **The start-up leg drew current and still failed cold.** A skewed inverter with an always-on
  pfet_01v8 pull-up (four devices of 0.42/20 in series) drew 135 nA at typical and could not hold
  its node low at -40 and 27 C, so injection never stopped and I_PTAT settled 2.6 times high
  (scratch DC run, tt, schematic). The leg was replaced by a mirror copy that charges STARTB, a leaker
  at V_GS = 0 that defines STARTB at DC, and pfet injectors gated by STARTB and ENB. It draws no
  current once the loop runs.
* **The start-up window closed at a few nA.** At ff, 120 C the copy on a bare STARTB node charged it
  within 1 us while the loop carried about 1% of its current, and the loop then crept up for 30 us
  (scratch wake-up transient, schematic). A 50 fF MIM on STARTB keeps the window open until the
  current is near its final value. I_REF then settles to 0.01% within 17 us of EN.
* **The nfet cascode bias deadlocked.** VNC is made from a VPG copy, and VPG draws no current until
  the cascode MNC2 conducts, so the pair never started (scratch wake-up transient). The start-up
  injects into VNC as well as into the pair's gate.
* **The self-biased core had two DC solutions.** ngspice recomputes each point of a DC temperature
  sweep from scratch, and at ss, 1.62 V some points landed in the dead state. The leaker on STARTB
  removes the dead state as a DC solution. Part of the trouble was a singular matrix in the kit's ss
  model of nfet_01v8 at W = 0.42 um, L = 20 um, so the VNC diode is 0.5 um wide.
* **The CTAT loop slewed up on one unit of bias.** M1's drain had to climb about 1 V on 50 nA into the
  compensation capacitor, which took 10 us after the PTAT loop had settled (scratch wake-up
  transient, ss, -40 C). While STARTB is low, a pfet pulls M1's drain up, and the loop settles from
  above.
* **Trapezoidal integration rang.** I_REF alternated by 0.17 nA from one time point to the next in a
  settled core, which vanished with Gear integration. Every bench runs with method=gear.
* **Longer mirror units slowed the gate lines.** Stacking three 1/20 devices in series in every
  unit for matching tripled the gate area on VPG, and the PTAT loop settled with a time constant of
  9 us, so V_PTAT took about 50 us to come within 1% after EN rose (scratch wake-up transient and
  step response, tt, schematic). A unit of two 0.5/20 devices in series has a third of that gate
  area and still mismatches about 0.6 times as much as one 1/20 device. Eight units a branch in
  ptat_gen (R_B1 of two parallel strings) double the diode current on VPG. The loop's time constant
  is now 3.1 us at tt, 3.1 us at slow and 3.0 us at fast (scratch step response, schematic).
* **The start-up window closed at a fifth of the final current.** With the longer units the old
  copy device (0.42/4) had eight times a unit's W/L, so STARTB rose while V_PTAT was near 20% of
  its final value and V_PTAT needed 18 us to come within 1% (scratch wake-up transient, slow,
  -40 C, schematic). The copy is now 0.42/20 and CS about 100 fF, which closes the window near 75% of the
  final V_PTAT. Larger or smaller capacitors moved the settling time by several microseconds either
  way, so CS should be rechecked after extraction.
* **The cascode on the CTAT bias had no headroom.** With the longer units the copy into M1's drain
  left its cascode 9 mV of V_DS at ss, 1.62 V and -40 C, where that drain sits near 1.15 V (scratch
  operating point, schematic). M1 sees its bias only through the logarithm in V_GS1, so the cascode
  was removed and the unit drives IBCT directly.
* **A smaller 16x cascode starved the pair.** Shrinking MNC2 from 20/0.5 to 4/0.5 to cut its junction
  lowered ND2 and pushed MN2 toward the edge of saturation, which dropped V_PTAT by 3% and raised the
  nonlinearity to 1.9 C at the cold end (scratch DC sweep, tt, schematic). VNC now comes from two long nfets in series, which lift
  it by about 50 mV, and MNC2 is 12/0.5 instead of 20/0.5.

Transfer
--------

* **The tilt that minimises the nonlinearity was larger than planned.** With R_B2 swept from 20 to 100
  units, the fitted nonlinearity was smallest, 0.9 C, near +1300 ppm/K in I_REF, against the planned
  +400 to +540 ppm/K (DC temperature sweep of the core, tt, schematic). The cause was junction
  leakage on the 8x side of the pair. At 120 C the drains and sources of MN2 and both junctions of
  MNC2 took about 1.4 nA of the 250 nA branch current, which the diode MP2 supplied, so every PTAT
  unit and V_PTAT rose by 0.6% at the hot end (scratch operating point, tt, 120 C, schematic). The
  pair units now have two fingers, which halves their drain junction, and MNC2 is smaller. The best
  tilt fell, and +530 ppm/K gives 0.62 to 0.73 C at the three corners.
* **The large tilt multiplied the mismatch.** With +1300 ppm/K in I_REF the ratio's relative slope
  was 0.002/K, so 1.03% of ratio spread read as 5.1 C (mismatch bench, tt, 30 samples, schematic).
  A linearised sensitivity run gave most of the spread to the output units of I_V and I_REF, about
  5 C each, because the current of a 1/20 lvt unit at 50 nA follows its threshold at 8.4 per volt. The slope is now 0.0027/K and the units run higher in
  inversion, which gives 2.5 C.
* **A small ramp capacitor raised the supply sensitivity.** With 23 pF the resolution was 0.454 C
  per count, but the supply sensitivity at fast rose to 1.82 C/V (supply bench, fast, 27 C,
  schematic). The comparator's delay moves by about 55 ns over the supply range, which a faster ramp
  turns into more degrees. The capacitor is 26 pF, giving 0.40 C per count and 1.61 C/V.
* **A comparator bias of its own broke the leakage bench.** In an earlier variant a comparator bias
  of 3 PTAT and 1 CTAT units (about 196 nA) gave a calibrated error of -1.22 LSB at tt, but the ramp
  bench reads the switch leakage as the difference between IBCMP and I_REF, so it printed -14.8%
  (ramp bench, fast, schematic). IBCMP stays a copy of I_REF, 3 PTAT and 2 CTAT units. It now shares
  the smaller tilt of I_REF, so the comparator is slower when hot, and the calibration drift at tt
  went from -2.80 to -3.27 LSB, where the 3 PTAT and 1 CTAT bias gave -2.82 LSB (drift bench, tt,
  schematic). It is still open.

Benches
-------

* **The code was read across its own edge.** The convert post script sampled the code 2 ns after
  valid rose, but the bits switch on that same clock edge and the solver may step across it, so at
  the extreme corners the code came out tens of counts wrong and disagreed with the analog error.
  The code is now read in the middle of the valid strobe (convert bench, slow and fast, schematic).
* **An analog clock set the time step.** A 20 MHz PULSE source into an adc_bridge put a breakpoint on
  every edge, and one conversion run took 175 s at tt. The clock drives only the controller, so it is
  a d_osc in the digital domain, and the run takes 11 s with the same analog error within 0.002 LSB.
* **The drift bench's second conversion overlapped the first.** At slow and 120 C the V_PTAT/2
  conversion ran past the second SEN at 60 us, SEN held EN high, and d came out as -4000 counts. The
  second SEN now rises at 90 us, and the measurement fails if the first EN fall is not before it.
* **The comparator bends the ramp when hot.** With its RAMP input attached, the upper half of the
  ramp runs 0.15% faster than the lower half at fast and 120 C, against 0.01% without it (scratch
  ramp run, schematic). This enters the calibrated code as 1.3 counts at fast and is still open.

Comparator
----------

* **The plain mirror load made the delay follow VTH.** OUT1 rested on the pair's triode edge, which
  moves with the common mode, so the delay was 394 ns at VTH = 0.15 V and 662 ns at 0.5 V (scratch
  comparator bench, tt, schematic). A small nfet from OUT1 to OUT2 holds OUT1 near its trip level
  until the crossing and is off after it.
* **A long pair dragged VTH.** The tail moves at half the ramp's slope and pulls VTH through the
  pair's gate capacitance. With L = 10 um this shifted VTH by 0.6 mV behind 1.5 Mohm. L = 4.2 um
  halves it, and the rest is about 0.2 mV per Mohm at 27 C. The V_PTAT tap has about four times the
  impedance of the V_PTAT/2 tap, so the shift differs between the two calibration conversions and
  is still open at the slow and fast corners.
* **A short second stage drifted.** MNGAIN at L = 0.3 to 0.5 um moved the offset by 0.1 to 0.4 mV
  over temperature. L = 1.2 um tracks the mirror.
* **Unequal pfet units mirrored badly.** A 0.5 um wide diode against a 7.5 um tail gave a tenth of
  the intended current, so every bias device is the same unit.
* **A pull-up fed from the output latched CMP high at start-up.** It was removed. CMP still pulses
  high for about 150 ns some 2 us after EN rises, inside the SEN window where the latch ignores it.

Small cells
-----------

* **Minimum-length pfets leaked 1.27 uA in the enable latch at fast.** pfet_01v8 at L = 0.15 um leaks
  about 176 nA per um at ff, 120 C, 1.98 V, against 26 pA per um at L = 0.25 um. Every pfet in the
  small cells is 0.25 um long or more.

Controller and co-simulation
----------------------------

* **Output bits 31 and up came out wrong through d_cosim.** ngspice's Verilator shim tests output bits
  with an int shift, so SEN never reached the analog side of a 36-bit output vector. The build copies
  the shim with a 64-bit shift into build/cosim and puts it first on ngspice's source path.
* **In a checkout under a path with capitals the stock shim came back.** ngspice lowercases the path
  in ``set sourcepath``, so the patched copy was not found and vlnggen silently compiled the stock
  shim, SEN never rose and every conversion bench failed (make cosim in a clone under a folder with
  capitals). The source path now holds only the patched copy, given relative to the build folder,
  vlnggen is called by its full path, and the patched copy defines a marker symbol without which
  the build deletes the library and fails.
* **vlnggen named the library after a hidden file.** It takes the first argument that ends in .v, so
  the build links the wrapper under that name. It also exits 0 on failure, so the build checks that
  the library exists.
