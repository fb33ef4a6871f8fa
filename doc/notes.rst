Design notes
============

Each entry is a failure we met while building the first cut, with its cause and the fix now in the
design. Figures name the run that showed them.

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

Transfer
--------

* **The tilt that minimises the nonlinearity is larger than planned.** With R_B2 swept from 20 to 100
  units, the fitted nonlinearity was smallest, 0.9 C, near +1300 ppm/K in I_REF, against the planned
  +400 to +540 ppm/K (DC temperature sweep of the core, tt, schematic). V_PTAT itself bends upward by
  about 0.8% at the hot end, and the CTAT part adds the V_GS curvature. The larger tilt lowers the
  width's slope by about 40%, so 24 pF gave 0.56 C per count. The ramp capacitor is 32 pF, which
  gives 0.44 C per count in the same sweep.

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

Layout
------

The core is drawn by one Magic script from the kit's device generators. Each of these failures
was met on the first cut of the drawing and is fixed in the script.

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
  under the nfet row is a tap. The mirror array has n-tap strips in the same way, since with
  units 4 um wide its middle rows would be out of reach too (Magic DRC of a trial drawing).
* **The tap strips clashed with the rings.** Run out to the ring's centre line, an n-tap strip
  came within 0.065 um of the nwell edge (diff/tap.10, 28 places), and shortened, its contacts
  came within 0.17 um of the ring's (licon.2, in both Magic and KLayout). The strips' diffusion and
  local interconnect now end on the ring's centre line, and their contacts 0.5 um short of it.
* **The rail's tap stopped short of the pair's last tap strip.** The two taps were 0.1 um apart,
  which broke the diffusion and local interconnect spacing (second DRC run). The rail's tap now
  starts on that strip.
* **The VHALF via stack was below the metal3 area rule.** The metal3 between its via2 and via3 was
  about 0.14 um² against 0.24 um² (first DRC run). It is a 0.6 um square now.
* **Drops from the two sides met in the channel.** The script refuses two drops of different nets
  closer than the metal2 pitch, and five drops of the pfet row met trunks of the pair array. The
  nets of the pair and of the first nfets now take the lowest tracks, and the pfet row starts
  3.5 um right of the mirror array.

LVS matched at the first extraction, 156 devices and 11 ports, and no LVS error was met.

Schematics
----------

enable_latch, ramp_switch and ramp_cap are drawn by hand in xschem. These traps were met while
drawing them and comparing them with the netlists typed out before.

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
