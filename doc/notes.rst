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
  bench then read the switch leakage as the difference between IBCMP and I_REF, so it printed -14.8%
  (ramp bench, fast, schematic). The bench now takes the leakage from the ramp current alone (see
  Benches).
* **The comparator slowed when hot on a flat bias.** With IBCMP a copy of I_REF (3 PTAT and 2 CTAT
  units, +530 ppm/K) the comparator's delay rose from 179 to 217 ns over -40 to 120 C at tt, and it
  goes as the bias to the power -0.45 (scratch comparator bench, every corner). d moved by 0.89
  count, so the drift row read -2.09, -2.15 and -1.93 LSB at tt, slow and fast (drift bench,
  extracted core). IBCMP is now five PTAT units, which rise by about half over the range, the
  delay spreads by 4 to 8 ns (scratch comparator bench), and the row reads -1.52, -1.53 and -1.47
  LSB (drift bench, extracted core). The two extra PTAT units on VPG slow the start-up at slow
  by 1.1 us, to 18.0 us (startup bench, slow, -40 C, extracted core).

Benches
-------

* **Switching the mirrors off did not isolate the switch leakage.** A first version of the ramp
  bench took the leakage as the current into RAMP with EN low and RST low, so that the mirrors were
  off and the switches saw their ramp voltages. At fast and 120 C the source then took in 483 pA
  instead of supplying the switches' 45 pA, because the powered-down pfet_01v8_lvt outputs with
  their gates at VDDA still leak into IREF (ramp bench, fast, extracted core). The bench now holds
  RAMP at 0 V, where the switches have no voltage across them, and at V_PTAT with every block on,
  and takes the leakage from the difference. This also counts the cascoded mirror's own output
  conductance over that swing, 4.7 pA at fast, on the safe side.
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
* **The comparator bent the ramp when hot.** With the first cut's RAMP input attached, the upper half
  of the ramp ran 0.15% faster than the lower half at fast and 120 C, against 0.01% without it
  (scratch ramp run, schematic), which entered the calibrated code as 1.3 counts. The RAMP half of
  the pfet_01v8_lvt pair ran in triode over the lower part of the ramp (see Comparator). With the
  pfet_01v8 pair, 2 t_half − t_full of the ramp itself is 0.10 count at fast and 120 C, against
  −0.06 count with the RAMP input buffered and 1.29 counts with the first cut (scratch pair runs,
  fast, schematic, 5 ns maximum step).
* **The default time step moved the trip.** The convert bench's transient sets no maximum step, so
  ngspice steps up to the 100 ns print step. With the default chgtol of 1e-14 C the step control
  also ignores every node of the comparator and the latch, whose charges are a few fC. A step that
  spans the trip can land on the tripped solution, and EN then falls up to 90 ns away from the true
  trip, by an amount that depends on where the steps happen to fall. The first cut's −1.81 LSB at
  slow is this error. Its analog error is +0.21 LSB with either a 10 ns maximum step or chgtol =
  1e-16, which agree. The present design reads −0.95 LSB at slow as the bench stands, −0.03 LSB
  with either setting, and from −2.22 to +1.02 LSB with print steps of 90 to 110 ns (convert bench,
  slow, schematic). The drift bench's 20 ns maximum step shifts its offsets by up to 0.6 count.
  Every simulation of the models configuration now runs with chgtol = 1e-16, which roughly
  doubles the 7 s of a convert run, and the tt convert run reads -0.02 LSB with it (convert bench,
  tt, schematic).
* **The convert run was too short at the slowest crossing.** With ff, res and cap high at 120 C the
  pulse is 75.8 us, the calibration pair ends near 155 us, and the measured conversion left 14 us of
  the 275 us run for the idle current, which needs 15 us (crossings run, extracted core). start now
  rises at 180 us and the run lasts 300 us, which also keeps start clear of the calibration there.
* **The one-pair noise integral undersampled its cross terms.** The noise bench's spectra lie on a
  logarithmic grid of 20 points per decade, 12% apart, while the terms that join the two
  calibration crossings ripple as cos(2 pi f gap) with a period near 15 kHz. The trapezoid over
  that grid read the threshold part as 0.652 LSB at tt, against 0.633 LSB on a linear grid that
  resolves the ripple (noise bench, tt, extracted core). The averaged figures interpolate the
  spectra onto such a grid. The one-pair row keeps its recorded integral, which reads about 1% high.
* **A number followed by a word was read as the number.** The noise script took the first word after
  the equals sign, so a line such as ``celsius = 27 C`` passed as 27 and a garbled file was not
  refused (measurement tests). A line now counts only when the number ends it.

Comparator
----------

* **The plain mirror load made the delay follow VTH.** OUT1 rested on the pair's triode edge, which
  moves with the common mode, so the delay was 394 ns at VTH = 0.15 V and 662 ns at 0.5 V (scratch
  comparator bench, tt, schematic). A small nfet from OUT1 to OUT2 holds OUT1 near its trip level
  until the crossing and is off after it.
* **The low-Vt input pair ran in triode.** With pfet_01v8_lvt the pair's source sat only 0.43 V
  above its gate at fast and 120 C, below the level at which the clamp holds OUT1, so the RAMP half
  stayed in triode over the lower part of the ramp. Its gate capacitance changed as it left triode,
  which bent the ramp, and the delays at the two thresholds were 238 and 178 ns (scratch comparator
  bench, fast, schematic, 2 ns maximum step). The calibrated analog error was −3.43 LSB at fast
  (convert bench, fast, schematic, 2 ns maximum step). A pfet_01v8 pair of 8 by 2 um sits 0.85 to
  1.2 V above its gate and stays saturated from RAMP = 0 at every corner. Its tail source keeps
  0.13 V at slow, −40 C, 1.62 V with VTH = 0.30 V and 30% more bias, which is enough because
  V_PTAT ≤ 0.5 V at 120 C bounds VTH to 0.30 V at −40 C.
* **A long pair dragged VTH.** The tail follows RAMP and pulls VTH through the pair's gate
  capacitance, 100 to 190 pA near the crossing. With L = 10 um this shifted VTH by 0.6 mV. R_PTAT
  is fed from a current source, so the V_PTAT tap sees all 38 units and the V_PTAT/2 tap 19 of them.
  Equal pin currents at the two crossings therefore drag the taps in the ratio 2:1, which cancels
  in 2 N_half − N_full, and tap_select keeps equal switches in both paths. The first cut's pin
  currents differed between the crossings because of the triode pair. With the pfet_01v8 pair the
  drag and ramp-load term stays within −0.15 LSB over the corner sweep below (scratch comparator
  bench, schematic).
* **A short second stage drifted.** In the first cut MNGAIN at L = 0.3 to 0.5 um moved the offset by
  0.1 to 0.4 mV over temperature, and L = 1.2 um was chosen to track the mirror. The second stage
  now trips well past balance (next entry), so its own drift reaches the input divided by the first
  stage's gain.
* **The trip stalled when MNGAIN was weak.** With MNGAIN sinking less than its load at OUT1 = MIRROR,
  OUT2 started to rise before the pair reached balance. The clamp then let go while the pair still
  pushed current into OUT1, OUT1 rose again and pulled OUT2 back, and the trip stalled. At 120 C
  this added 70 ns, so the delay was 192 ns at 27 C and 266 ns at 120 C, and the drift row read
  −2.49 LSB (scratch comparator bench and drift bench with chgtol = 1e-16, tt, schematic). MNGAIN is
  now 2.4 by 0.6 um at 200 nA, whose V_GS is 33 to 71 mV below the mirror's at tt, 27 C and at ss
  and ff at −40 and 120 C, and the delay at tt is 208, 219 and 233 ns at −40, 27 and 120 C.
* **The ratioed inverter stalled at the latch threshold.** With the stronger second stage, the first
  inverter, ratioed against one PBIAS unit, left OUT3 near mid-rail for up to 50 ns, and its
  pull-ups kicked PBIAS through their gate-drain capacitance. The two calibration conversions then
  tripped 50 ns apart at tt, 120 C, 1.62 V with 30% more bias, −2.0 LSB (scratch comparator bench,
  schematic). A CMOS inverter on OUT2 has neither problem. Over 96 cases (three corners at −40, 27
  and 120 C, 1.62 and 1.98 V, VTH from 0.24 to 0.51 V, bias ±30%) the calibrated error from the
  comparator, the tap and the ramp's load is then within 0.23 LSB.
* **Unequal pfet units mirrored badly.** A 0.5 um wide diode against a 7.5 um tail gave a tenth of
  the intended current, so every bias device is the same unit.
* **A pull-up fed from the output latched CMP high at start-up.** It was removed. A pfet from OUT3
  back to OUT2 latched the same way when EN rose at fast and 120 C and drew 19 uA (scratch
  comparator bench, schematic), so the comparator has no positive feedback. The first cut's CMP
  pulse about 2 us after EN rises is gone with the CMOS inverter (scratch pair runs, slow and fast,
  schematic).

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
* **HALF was unknown after reset.** With no reset of its own, HALF stayed unknown from the power-up
  reset until the controller left CLEAR, whether the latch was on or off at power-up. The reset
  test counts 92 unknown output bits on that version of the controller, every one of them HALF, and
  0 on the present one, where HALF resets high once EN is low (reset bench, Icarus, scratch copy of
  the earlier controller).
* **A negative quotient became a large number in Verilator.** In the logic bench,
  ``((edge - base + 4) / 2) * 25.0e-9`` gave 53.7 instead of -1.65e-6 with edge - base + 4 =
  -133, because Verilator 5.046 divided the two ints as unsigned numbers once the quotient was
  multiplied by a real (Icarus gives the signed result). The V_PTAT/2 trip moved by almost a
  minute and the conversion saturated (logic bench, first window sweep). The quotient now goes
  into an int variable before it is scaled.
* **Moving only the V_PTAT/2 trip missed the window's edges.** Each 25 ns of that trip moves d by
  two half counts, so d kept the parity of N_full and never landed on 384 or -128 half counts,
  and mutants with < for <= in the window passed (scratch mutants through the logic bench). The
  sweep now also moves the V_PTAT trip in 25 ns steps, which walks d across each edge one half
  count at a time.
* **The faults check would run the whole specification first.** signoff judges a fault against a
  clean run of the same check, and under ``signoff run --only faults`` that clean run is the spec
  check whole, every row at every corner with convert and mismatch included. We did not start it,
  and applied the planted logic fault by hand to a scratch copy instead, where the logic bench
  gives 106 failures. CI plants it as part of the whole run.
* **The generated include was not found.** Icarus and Verilator look for an included file in the
  folders given with -I, not in the folder of the file that includes it, so ``ladrem_transfer.svh``
  stopped both builds of the controller with the trim arithmetic (make ctrl-test, first build).
  Every build now names rtl/ for includes: the make rules, vlnggen's call, the model's build and
  the flow's VERILOG_INCLUDE_DIRS.
* **Icarus refused a state chosen by a conditional.** ``state <= reading_last ? COMPUTE : LAUNCH``
  is legal SystemVerilog, but Icarus 13 asks for an explicit cast of the enum, so the build stopped.
  The choice is now an if and an else.
* **64-bit constants widened the shifts.** The generated constants are longints, and Verilator's
  lint flagged each product shifted and added to one as a 46-bit operand widened to 64 bits
  (WIDTHEXPAND, a lint pass with -Wall on the first cut). The product is cast to 64 bits before
  the shift, and the controller lints clean with -Wall.
* **New ports clashed with the benches' own names.** The logic bench and the model's top connect
  the controller with ``.*`` or by name, and both already had a real ``temperature`` for the model
  and the logic bench a task named ``calibrate``. They are now model_temperature and
  calibrate_after_reset.
* **The logic bench saw no calibration at the start.** rst_n starts low and only rises, so the
  bench's reset handler never ran before case 1, and its count of pairs per calibration stayed 0.
  No calibration ever ended in the reference, and every reading of case 1 failed as taken before
  any calibration (first run of the new bench, 57 failures with the next entry). The reference now
  starts with one pair per calibration.
* **The check against the crossing failed where the bench moves the trips.** Cases 11 and 12 shift
  the calibration's trips by up to 4 us on purpose, so the calibrated code stands far from the
  model's crossing and the output read 65 C off the curve there. The reference now moves the
  crossing by the trip shifts that the bench itself applied, to the readings and through the
  calibration's mean.

Flow
----

The controller goes through the kit's stock OpenROAD flow on sky130hd (``make flow``, and the flow
bench in CI). The routed design is then timed with its own extraction in one session for each
Liberty corner, with the project's SDC and a 5% derate.

* **The pins met the power grid's via stacks.** With the flow's default core margin of 1 um, the
  last met4 stripe ran 0.35 um inside the die's right edge, and its via stacks down to the met1
  rails put met3 pads beside the met3 pins of code[1], code[6], code[8] and code[12]. The detailed
  router reached these 8 met3 spacing violations in its fourth iteration and kept them through more
  than 20 further iterations, until the run was stopped (scratch flow run). With a 4 um margin the
  grid stays clear of the pins, and the route ends without violations after four iterations (flow
  bench).
* **The asynchronous ports showed as unconstrained.** With only max delays on en and rst_n,
  check_setup listed both ports without an input delay, sen, half and clr without an output delay,
  and the D pins of the two EN synchronisers as unconstrained endpoints (scratch timing run of the
  routed design). These ports are now clocked at zero delay so that their paths are timed, and the
  max delays replace the clock's checks. The flow script fails if check_setup reports anything.
* **The cold views bound both corners.** The kit's nearest Liberty views to the sensor's range are
  ss at 1.60 V and ff at 1.95 V, each at -40 and 100 C. On the routed controller the ss view at
  -40 C left less setup slack than at 100 C (1.797 against 1.924 ns), and the ff view at -40 C less
  hold slack than at 100 C (0.132 against 0.152 ns) (scratch timing runs). The flow therefore uses
  ss_n40C_1v60 and ff_n40C_1v95. The fast view sits 30 mV below the sensor's 1.98 V, and no view
  reaches 120 C.

Layout
------

The core is drawn by one Magic script from the kit's device generators. The first six entries were
met on the first drawing, the others on its redraw for the final schematic.

* **The generated devices sat off their origin.** With its gate contact on one side only, the
  kit's MOS generator centres a device on its bounding box, so the channel lies about 0.16 um from
  the cell origin, and pfets have their gate contact 0.32 um from the channel against 0.275 um for
  nfets. Our vias then landed on the gate contacts of the single devices, 184 metal1 spacing
  errors in Magic's full rules (DRC of the drawn core). We first took them for notches left by via
  pads shorter than the contact strips, and a second run disproved that. The script now places
  each device by its channel centre with that shift and reach.
* **The pair and the nfet row were out of latch-up reach.** Magic flagged 62 places where an
  n-diffusion lay more than 15 um from a substrate tap, inside the 5 by 5 pair array and on the
  20 um tall nfets (same DRC run). Tap strips run between the pair's columns, and the VSSA rail
  under the nfet row was made a tap. The mirror array has n-tap strips in the same way, since with
  units 4 um wide its middle rows would be out of reach too (Magic DRC of a trial drawing). The
  redrawn core hangs its nfet row from the ring's top side, within 14 um of it, and has no rail.
* **The tap strips clashed with the rings.** Run out to the ring's centre line, an n-tap strip
  came within 0.065 um of the nwell edge (diff/tap.10, 28 places), and shortened, its contacts
  came within 0.17 um of the ring's (licon.2, in both Magic and KLayout). The strips' diffusion and
  local interconnect now end on the ring's centre line, and their contacts 0.5 um short of it.
* **The rail's tap stopped short of the pair's last tap strip.** The two taps were 0.1 um apart,
  which broke the diffusion and local interconnect spacing (second DRC run). The rail's tap then
  started on that strip.
* **The VHALF via stack was below the metal3 area rule.** The metal3 between its via2 and via3 was
  about 0.14 um² against 0.24 um² (first DRC run). It is a 0.6 um square now.
* **Drops from the two sides met in the channel.** The script refuses two drops of different nets
  closer than the metal2 pitch, and five drops of the pfet row met trunks of the pair array. The
  nets of the pair and of the first nfets were moved to the lowest tracks.
* **A pair trunk's via notched the drain contact.** In the two-finger pair unit the NG trunk ran
  0.3 um from the middle drain contact, so on MN1 the via pad stood 0.055 um from the contact strip
  and 0.015 um proud of the stub between them. Magic reported 28 metal1 spacing errors (met1.2) and
  KLayout 4 (m1.2) (DRC of the redrawn core). The pair's trunks are now 0.9 and 1.5 um either side
  of the unit's centre.
* **The pfet row's drops met the nfet row's.** With the resistor pitch at 0.9 um and the mirror
  pitch at 21.6 um the pfet row stood over the nfet row, and the script refused four drops (VPG
  against STARTB, NG against ENB, VNC and VPG against RST). The two rows share most of their nets,
  so no track order keeps them apart. The pfet row now sits over the resistors, whose drops take
  the lowest tracks, and the mirror array over the nfet row and the pair. The mirror's own nets take
  the highest tracks, so only the drops of the gate lines from below can meet its trunks. The pfet
  row's VPTAT drop then met the drop of NR from the resistors, and VPTAT and VX now sit above NR.
* **The extracted core started too slowly.** In the whole circuit the extracted core took 20.9 us at
  slow and -40 C against the 20 us row, where the schematic takes 10.4 us (startup bench, slow,
  extracted core, first arrangement of the redraw). Scratch runs that removed the extracted
  capacitance of one net at a time gave most of the delay to STARTB and VPG. STARTB ran across most
  of the block on a track between IBCMP and IREF and carried 76 fF, 57 fF of it to nets other than
  VSSA. This lifted STARTB by 0.1 to 0.2 V during the supply ramp, which weakened the injectors, and
  V_PTAT began to rise about 2 us late. With only STARTB's capacitance to VSSA kept, the run took
  14.9 us. VPG carried 429 fF, of which 290 fF went to VDDA, and the generator's gate contact strip
  along the whole 20 um of each mirror device accounted for about 100 fF of that. The start-up
  devices now take the ends of the pfet and nfet rows that face each other, and STARTB runs between
  RST and RBOT, which gives 35 fF. Each mirror device has a 3 um gate tab under the trunks, and no
  two gate lines run side by side in the channel or in the mirror, which gives VPG 274 fF. The
  extracted core now starts in 15.7 us at slow (Extracted core in the whole circuit).

Both drawings matched LVS at their first extraction, with 11 ports, and no LVS error was met.
* **The ramp started on a pedestal in the extracted core.** IREF ran beside RSTB in the channel
  and coupled 10.5 fF to it, so RSTB's rise at the start of the ramp put about 19 fC on the ramp.
  RAMP stood 0.5 mV up 10 ns after SEN fell, and the calibrated error was +1.1 LSB at every corner
  with the calibration drift at +2.8 to +3.6 LSB (convert and drift benches, extracted core). A
  first reorder that only moved IREF away made it 0.64 mV, because RST's coupling to RAMP, which
  had partly cancelled it, fell too. RST and RSTB now run between EN and ENB, which are still
  during a conversion, IREF's largest coupling is to ENB, and the pedestal is -0.03 mV (convert
  bench, tt, extracted core).

Compact core
------------

The core was redrawn compact for the review of its layout (see the design review, cases of the
drawn macro). Each step kept DRC and LVS clean before the next.

* **The first compact floorplan started more slowly.** It took 18.7 us at slow (startup bench,
  extracted core), because STARTB had a drop at each start-up device beside drops of NSE, NG, VNC
  and IB, and NSE and NKE were long. The start-up pfets now sit by MS1 with their enable switches,
  their gates are joined by one bar to MS1's drain, and STARTB has a single drop.
* **STARTB's couplings pull in opposite directions.** Slow start-up runs with single extracted
  capacitors removed showed that STARTB's capacitance to VSSA prolongs the start-up kick (removing
  its 10.5 fF cost 0.8 us), while coupling to nets that move ends it early (2.3 fF to VDDA cost
  0.9 us). STARTB now runs between two VSSA shield tracks.
* **NG beside ND2 in the pair cost about 1.1 us.** The pair's trunks were reordered so that NG and
  ND2 no longer share a side of the channel. A trial with ND2 over the drain column raised NG to
  ND2 to 27.6 fF and was reverted.
* **The uniform metal2 over the mirror added 26 fF to VPG.** Each gate tab is now 0.7 um long under
  its own trunk only, so no other line crosses it, and VPG fell from 317 to 279 fF.
* **DRC in the redraw.** Metal3 notches between via pads closer than 1 um on one track (the pads
  are bridged now), a guard ring too close to a pulled-out gate contact and the STARTB bar too
  close to MS1's gate strip (metal1 spacing; the rings moved out by 0.2 um and the bar joins MS1's
  drain with a jog), and drops of the pfet and nfet rows that met (each pfet group slides along its
  gap until its drops are clear).

The compact core starts in 14.93 us at slow (startup bench, extracted core). Of VPG's 279 fF, 179 fF
is the mirror gates' poly over the nwell, so little is left to gain there. The pair's own metal2
cover still differs by row (1.3 to 2.6 um² a finger); evening it out slowed the start-up and was
reverted.

Other leaves and the top cell
-----------------------------

* **Extraction added about 105 ns to the comparator's delay.** OUT1 carried 14.7 fF of wiring and
  OUT2 12.0 fF against the 1 fF that each estimate assumed, and each femtofarad there adds about
  4.5 ns (comparator_delay bench, tt: 213 ns on the schematic, 330 ns on the first drawing). The
  load units moved beside MPBIAS, the first inverter beside MNGAIN, and free tracks beside OUT1 and
  OUT2, which took OUT2 to 12.0 fF and the delay to 319 ns. The calibration removes the delay
  itself. OUT1 now dominates, and a shorter pair row (two rows) would cut it further.
* **The comparator's delay row counts the threshold's drag as delay.** The row reads 13.1 ns at tt
  against 2.5 ns (comparator_delay bench, extracted comparator). While the ramp runs, the input
  stage drags VTH up in proportion to the tap's source resistance, 208 uV at the V_PTAT tap and
  100 uV at the mid-tap (tt, extracted comparator and tap), and the bench times each conversion from
  the threshold as it stood before the ramp. Timed from RAMP meeting VTH where it stands, the
  difference is -0.27 ns, and the 2:1 drag scales with the threshold, so the calibration cancels
  it. A series resistor that gave both taps the same source met the row but broke that
  proportion, moved the calibrated code by -0.5 LSB and failed the drift row at slow (run record
  "Threshold source"). The tap keeps its 2:1 source and the row stays on the pending list.
* **A measure named like a node hides the node.** ``meas tran vth_full`` shadowed ``v(VTH_FULL)`` in
  later expressions and in ``wrdata``, which made VTH look perfectly stiff in a scratch bench.
  Measures take names of their own.
* **DRC in the comparator.** The pfet generator cell sits 5 nm off its channel centre, which left
  notches under the gate lines (the metal1 gate lines on pfets are 0.28 um wide now), and metal2
  and via2 spacing errors where TAIL's drops met on one track (a drop within 0.5 um of another via
  on its track shares it, and within 0.75 um joins its metal3).
* **Magic overstated the ramp capacitance.** It counts metal4 over a MIM as metal4 to metal3
  capacitance, although the MIM's own top plate lies between them. With the generator's full top
  contact this put a false 1.26 pF on RAMP, and the capacitance row failed at slow with 30.49 pF
  (ramp_cap bench, extracted). The contact coverage is now 10%, so only a 2.2 um stripe of each
  plate has metal4, and about 0.24 pF of false wiring capacitance remains. It raises the code by
  about 1% at tt (911 to 920 counts, convert bench), which the trim removes.
* **DRC in tap_select.** The VTH via landing was 0.6 um from the MIM, inside the 1.2 um that other
  metal3 must keep from the bottom plate and the 1.34 um from the MIM. It moved to 1.6 um above the
  plate.
* **Shorts in the enable latch.** The 2 um VSSA rail touched the drains of the 1 um nfets, which
  shorted EN and ENB to VSSA (caught by LVS), and a gate strap sat too close to the ring. The rows
  moved 0.6 um clear of the rails and the ring was widened.
* **The tap settled too slowly.** VTH took 11.65 us at slow to come within 40 uV against 10 us
  (tap_select bench, extracted; 11.51 us on its schematic), set by R_PTAT's 1 Mohm or so times the
  1 pF filter. The filter is now 18.5 um square, about 0.7 pF, which gives 8.38 us at slow and costs
  0.003 LSB of averaged calibration noise (noise bench, tt).
* **Generated device cells share names across leaves.** Magic names a generated device by its
  parameters, so reading the five leaves' GDS into the top cell warns that a cell already exists.
  Equal names carry equal parameters, and the top cell's LVS against the leaves' netlists matches.

Energy
------

The energy of a conversion was 423 pJ at tt, 163 pJ of it in the 20 us SEN time and 260 pJ in the
ramp, where the core took 1.83 uA and the comparator with its bias 1.5 uA (convert bench, tt, a
scratch deck with a source in each block's supply). The attempts are in the run record "Energy".

* **A lower comparator bias broke the calibration drift.** With PBIAS at IBCMP/8 the energy fell
  to 352 pJ, but the drift row read -2.51 LSB at slow against ±2 (drift bench, slow, leaves
  extracted). With the extracted wiring the comparator's delay is mostly OUT1 and OUT2 slewing, and
  under a PTAT bias that time falls as 1/T, so halving the currents moved d by 1.1 count over
  temperature. Restoring only the tail or only the load was not enough (-2.04 and -2.31 LSB).
  PBIAS also settled about 16 us after SEN rose at slow and -40 C. The bias stays at IBCMP/4.
* **SETTLE is bounded by the drift at slow.** At 15 us V_PTAT is still 1.4 to 2.4 mV short when SEN
  falls, and 12 us failed the drift row at slow (-2.41 LSB). SETTLE is now 300 cycles (15 us).

Schematics
----------

Every leaf is drawn by hand in xschem. These traps were met while drawing the leaves and comparing
them with the netlists typed out before.

* **A pin that lands on a wire joins its net.** xschem connects a wire end, pin or label that
  touches a wire anywhere along its length, not only at its ends, so a device dropped onto a passing
  wire is connected without a warning (scratch schematic with a resistor on the middle of a wire).
  Every drawing is therefore compared with Netgen against its previous netlist.
* **Netgen compares connections only.** Between two xschem netlists without models the kit devices
  are black boxes, so W and L are not compared, parallel units are merged (the 32 MIM units of
  ramp_cap became one device on each side), and ports are matched by name rather than by position
  (Netgen comparison of the drawn leaves). The .subckt port order follows the order of the pin
  instances in the .sch file and sets how the cell is instantiated, so the port order and the
  parameters are compared separately, as in the run record of the drawn leaves.
* **The kit's junction expressions are exact.** The symbols give nrd = nrs = 0.29/W, where the
  description helper rounded it to four digits. In enable_latch this moved the tt conversion error
  from -1.1786 to -1.1787 LSB (convert bench, tt, schematic), and the rounded values written back
  restore -1.1786.
* **The rendered picture was a fixed window without text.** ``xschem --svg --plotfile`` writes the
  default 1000 by 700 window, not the whole drawing. ImageMagick's own SVG reader stops at the
  first text unless a font is named, so texts and most wires were missing, and it gives up on a
  drawing as large as enable_latch ("vector graphics nested too deeply"). We print with
  ``--command "xschem print svg FILE W H X1 Y1 X2 Y2"``, convert with ``-font DejaVu-Sans``, and
  render a large drawing in tiles joined by ``convert``.
* **A pin on a passing wire gets no junction dot.** xschem draws a dot only where three wire ends
  meet, so a capacitor whose pin sat on a net looked as if the net ran across its top (rendered
  comparator, CWIBIAS). Each wire load now hangs from its net on a short wire of its own.
* **xschem rewrites a wire with its ends in order.** A wire typed from its lower end up, such as
  ``N 1320 -400 1320 -520``, is saved as ``N 1320 -520 1320 -400``, so the comparison with the
  re-saved file failed on two comparator wires that were electrically correct. Vertical wires are
  written top end (smaller y) first, as xschem stores them.
* **Array units are renamed.** An instance array is written from its highest index down
  (MPTAIL[17] to MPTAIL[0]), so the names differ from the typed-out MPTAIL1 to MPTAIL18. The
  parameter comparison renames NAME[k] to NAME(k+1) first (run record of the drawn leaves), and
  Netgen merges the units of each array into one device on both sides.
* **A plain re-save keeps the typed net names.** ``xschem saveas`` writes each wire's ``lab``
  back as it was read, so a scratch schematic with wrong and empty wire labels re-saved unchanged.
  Only a netlist pass in the same session rewrites them from the connections. The re-save check of
  ptat_gen, ctat_gen and mirror_bank runs ``xschem netlist`` before ``xschem saveas``, so the byte
  comparison also checks every net name typed into the file.
* **A bus label spreads along every wire it touches.** In a scratch schematic the top end of a
  resistor string, labelled OUT,N[1:3], shared a wire with the drains of a four-unit array, and the
  drains became OUT, N[1], N[2] and N[3] instead of OUT. Each end of a string is now a bus label on
  a short wire of its own. The bus_connect_nolab stroke beside it only draws the join, and the end
  reaches its net by name (NR in NR,NR0[1:7]). An array's index order pairs with the bus order, so
  the strings are named from their top end (RB2[0:54] with VX,NX[1:54] above and NX[1:54],RBOT
  below).

Model
-----

The real-number model takes its parameters from block benches at the corner (the model bench and
the benches of the model records). These traps were met while fitting it.

* **The model's leakage block took IBCMP as a copy of I_REF.** Once the comparator's bias became
  five PTAT units, IBCMP was no longer a copy, the fitted leakage came out as the difference of
  two unlike currents, and the model sweep at tt read -46 LSB with C_RAMP at 22.0 pF and a start
  delay of -853 ns (make model-sweep, tt). The block now compares a core whose ramp is held at 0 V
  with one whose ramp is held at V_PTAT, as the ramp bench does, and model_agreement reads -1 LSB
  at tt (model bench, tt).
* **A DC sweep through the comparator's trip took most of an hour.** Every operating point of the
  extracted core needs gmin stepping, and a sweep of RAMP over ±20 mV in 20 uV steps had not
  finished after 14 minutes of CPU (scratch trip bench, tt, extracted core). The trip point is now
  found by 14 bisections on single operating points, 43 s for both taps. Values are carried from
  one operating point to the next in control variables, because a vector belongs to the plot of
  the analysis that made it.
* **RST kicks V_PTAT when the ramp starts.** The falling edge of RST pulls V_PTAT down by 4 mV, and
  it recovers within about 5 us, so V_PTAT read at the start of the ramp was 1% low (scratch ramp
  bench, tt, extracted core). The ramp bench reads V_PTAT where the ramp meets it.
* **The taps follow the running ramp.** During a conversion at tt, V_PTAT and V_PTAT/2 sit 711 ppm
  above their DC values at the crossing, and 347 ppm on a ramp of half the slope (934 and 460 ppm
  at -40 C, 554 and 275 ppm at 120 C). The rise is the slope times about 34 ns, the same share at
  both taps, so it lengthens the pulse by 34 ns at V_PTAT and 17 ns at V_PTAT/2, and the measured
  crossing includes it. With the comparator's delay taken from the DC taps, the first fit left
  23 ns rms and 41 ns at worst, and its code agreed with the transistors to 1 LSB only because a
  ramp 1.3 counts short cancelled a calibration error 2.3 LSB high (model bench, tt, first fit).
  The model now raises each tap by DRAG times the ramp's slope, and the delay is taken from RAMP
  passing VTH itself plus the DC offset, which is the same at both taps within 3 ns.
* **Cubic references missed the hot end.** A cubic in temperature left 1016 ppm of V_PTAT and
  851 ppm of I_REF at 120 C. The 0.49 mV of V_PTAT moved the crossing of the model's threshold by
  58 ns at the full tap and 29 ns at the half tap, twice that on the slower ramp, which the delay
  fit cannot carry. Fifth-order polynomials leave 129 and 104 ppm (model bench, tt).
* **The overdrive grows with temperature.** The share of the delay that goes as one over the slope
  is 0.25, 0.36 and 0.54 mV at -40, 27 and 120 C. A constant OVERDRIVE left 9.7 ns at worst, the
  same at both taps, which moves d and the drift record but not the code. OVERDRIVE_TEMP brings the
  fit to 1.1 ns (model bench, tt).
* **The model's pulses started too early.** With the ramp starting as SEN fell, every model pulse
  was 0.3 to 0.4 count shorter than the transistors', which cancels in the code but moved the
  model's quantisation, and the model's crossing, counted from SEN falling as the convert bench
  counts it, was 0.16 count early, so its calibrated error read 0.2 LSB above the transistors'
  (model bench, slow and fast, fit without a start delay). The latch, RST and the steering switches
  take 7 to 10 ns before the ramp leaves 0 V. START_DELAY, fitted from the pair bench's crossings
  on the nominal ramp, now puts the model's analog error within 0.1 LSB of the transistors' at tt,
  slow and fast.
* **SIGNOFF_SEED is empty without a mismatch sample.** The noise record took its seed from it and
  stopped on ``int('')`` (model_noise bench, tt). The crossing noise has a fixed seed of its own.
* **Verilator printed a joined format string as a number.** ``$display({"a %d", " b %d"}, ...)``
  came out as a long row of digits, and the model's output parser refused it (model bench, scratch
  refit). The line is now written with ``$write`` and ``$display``, each with one literal.
* **A swept temperature names its run folder as a real number.** ``signoff sim ... --at
  temp=-40,27,120`` writes ``tt_temp_-40.0``, and the points script, which looked for
  ``tt_temp_-40``, failed on the first point (make convert-points). The script now reads the
  temperature from the folder's name.

Trim
----

The controller reports a temperature through the typical curve, after a trim of two words. These
failures were met while building the trim and its benches.

* **The typical line left 2.75 C after a one-point trim.** A part off typical reads through the
  line with its gain scaled, but the line misses the typical part's own bend by 1.2 C, and the bend
  scales with the part, so the slow corner kept 2.75 C at 120 C (model sweeps, scratch script with
  the controller's arithmetic). The controller now holds the typical curve, a quadratic in the code,
  which leaves 0.18 C at tt, 0.70 at slow and 0.38 at fast.
* **A pivot at the curve's zero of code left 1.4 C of process.** Turning the gain about the code's
  zero (-366 C) left 1.44 C at slow and 1.29 C at fast, of opposite signs, because process moves
  the transfer about a point near -345 C. The pivot is -350 C (same sweeps). A pivot further down
  would cost less mismatch, so the choice is recorded in the trim budget.
* **The convert bench missed the valid strobe.** Once the arithmetic moved valid 75 cycles after
  the fall of EN, the macro was quiet, the solver took 100 ns steps, and the 50 ns strobe fell
  between two time points (trim_points bench, tt, the -40 C conversion). The dac_bridge's edges
  do not force a time point. The bench now holds its step under 40 ns, which costs about half as
  much time again on each conversion.
* **The strobe was lost where ngspice's time fell behind the co-simulation.** With the step held
  under 40 ns the convert bench still found no valid at fast, -40 and 120 C (make convert-points),
  while the code and the temperature that valid strobes had arrived. Both runs logged "XSPICE time
  is behind vtime" within 30 ns of the strobe: d_cosim cannot take back a step. A step of 10 or
  20 ns moved the warnings but did not remove them, and a clock made by an analog source removed
  them at seven times the run time (scratch copies of the fast deck). The d_cosim wrapper now holds
  the bench's valid node for three clock cycles after the controller's one-cycle valid, which
  left the edges of SEN and EN where they were in the failing runs, to the nanosecond, and gave -1.31 LSB
  at fast, 120 C. The controller's own strobe stays one cycle.
* **The controller grew eightfold.** With the trim, averaging and alert it came to 46,208 um2 of
  cells against 5,500 before (make flow), of which one 25 by 21 bit multiplier was a sixth. The
  result is needed once a conversion, so the multiplier now takes one bit of the scale factor a
  cycle and the controller is 38,622 um2 (make flow). The rest is the registers of the words, their
  working copies, the sums and the arithmetic's steps.
