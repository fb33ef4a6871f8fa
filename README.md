# Ladrem

Ladrem is a MOS-only time-domain temperature sensor for the thermal monitors of a processor die, on
SKY130. A flat reference current I_REF charges a ramp capacitor until it reaches V_PTAT = I_PTAT·R_PTAT,
so the time taken is proportional to absolute temperature, and a 20 MHz clock counts it. At power-up
the controller converts once to V_PTAT/2 and once to V_PTAT and subtracts d = 2·N_half − N_full from
every later code, which cancels the comparator's delay and offset. The sensor reads −40 to 120 C at
better than 0.5 C per count from a 1.62 to 1.98 V supply and draws current only while it converts.

```
            +-----------+   VPG, VPC   +-----------------------------+  IREF   +-------------+
 VDDA --+-->| ptat_gen  |------------->| mirror_bank                 |-------->| ramp_switch |--+ RAMP
        |   +-----------+   STARTB     |  I_REF = 3 PTAT + 2 CTAT    |  (ramp  | ramp_cap    |  |
        |   +-----------+   VCG        |  R_PTAT with mid-tap        |  or     +-------------+  |
        +-->| ctat_gen  |------------->|  comparator bias IBCMP (5P)|  dump)                   |
            +-----------+              +-----------------------------+                          |
                                  VPTAT, VHALF --> tap_select (HALF) --> VTH                    |
                      SEN --->+--------------+                    |                             |
                      CLR --->| enable_latch |<------ CMP ---[ comparator ]<--------------------+
                              +--------------+---> EN, ENB, RST
 ladrem_ctrl (SystemVerilog): SEN, HALF, CLR out, EN in; counts both clock edges, calibrates, codes, trims, alerts
```

## Results

Every leaf is drawn by a short Magic script in `layout/`: the common-centroid core (ptat_gen,
ctat_gen, mirror_bank and ramp_switch in one cell, 176.8 by 181.5 um), the comparator, the ramp
capacitor, the threshold tap and the enable latch. The top cell `ladrem_analog` places them round a
wiring channel (364.1 by 230.8 um, 84,038 um²) and has a LEF view. Each figure is the worst over the
corners that its row names (tt: 1.8 V, 27 C; slow: ss, 1.62 V, −40 C, passives high; fast: ff,
1.98 V, 120 C, passives low), from `signoff run` on the configurations in `signoff/`.

The Netlist column says what each figure's netlist holds. "Leaves extracted" means the Magic
extraction of every drawn leaf, simulated leaf by leaf in `signoff/ladrem.toml` with the levels
above them from `spice/`, so the wiring between the blocks is left out. "Core extracted" is a bench
whose only cell is the core. "Top extracted" is the flat extraction of the top cell in
`signoff/ladrem_analog.toml`, which holds that wiring. signoff labels a figure of the whole circuit
"schematic" in its values and notes because the kit's buffer cells that drive SEN, HALF and CLR
are simulated from the kit's netlist, although every cell of the project in it is extracted. It
labels the figures of command benches and of benches with the core alone "configured", and the
figures of the leaves' own configurations "layout".

| Row | Limit | Figure | Run (bench, corner) | Netlist | Status |
|---|---|---|---|---|---|
| conversion_typical | ±2 LSB | −1.04 LSB; a noiseless transient, and in the default mode the noise in d adds 3.4 LSB three sigma at tt (noise bench, leaves extracted) | convert, tt | leaves extracted | met |
| calibration | ±2 LSB | −1.21 LSB (tt −1.04, slow +1.03); a noiseless transient, and in the default mode the noise in d adds 3.4 LSB three sigma at tt (noise bench, leaves extracted) | convert, fast | leaves extracted | met |
| raw_error | printed | 8.56 LSB | convert, slow | leaves extracted | stretch |
| nonlinearity | 1.5 C | 0.73 C | linearity, slow | core extracted | met |
| vptat_ceiling | 0.5 V | 0.485 V | linearity, fast | core extracted | met |
| resolution | 0.5 C | 0.403 C | resolution, tt | leaves extracted | met |
| supply_sensitivity | 2 C/V | 0.41 C/V | supply, slow at 27 C | leaves extracted | met |
| mismatch | 4 C sigma | 1.91 C | mismatch, tt, 30 samples | core extracted | met |
| active_current | 8 uA | 3.64 uA | convert, tt | leaves extracted | met |
| idle_current | 300 nA | 5.6 nA | convert, fast | leaves extracted | met |
| switch_leakage | 0.1 % | 0.020 % | ramp, fast | core extracted | met |
| ptat_startup | 20 us | 14.2 us | startup, slow at −40 C | core extracted | met |
| ctat_stability | 60 deg | 81.0 deg | ctat_loop, fast | core extracted | met |
| nonlinearity_stretch | 0.5 C | 0.73 C | linearity, slow | core extracted | stretch, missed |
| energy | 200 pJ | 401 pJ | convert, tt | leaves extracted | stretch, missed |
| calibration_drift (project) | ±2 LSB | −1.50 LSB (tt −1.27, fast −1.18) | drift, slow | leaves extracted | met |
| calibration_noise (project) | 0.25 LSB | 3.61 LSB | noise, slow (estimate from .noise) | leaves extracted | missed, out of reach after three attempts, pending |
| calibration_noise_averaged (project) | 0.25 LSB | 0.116 LSB (tt 0.105, fast 0.093) | noise, slow, 2^10 pairs (estimate from .noise) | leaves extracted | met |
| trim_error (project) | 1.5 C | 0.56 C (tt −0.25, fast −0.50) | model, slow, one-point trim at 27 C | model fitted to the leaves extracted | met |
| trim_points (project) | 1.5 C | −0.63 C (tt −0.19, fast 0.06) | trim_points, slow, read at −40 and 120 C | leaves extracted, controller in d_cosim | met |
| trim_mismatch (project) | 1.5 C | 2.09 C three sigma about a mean of −0.28 C (band −2.37 to 1.81 C) | trim_mismatch, tt, 30 samples, 120 C | core extracted | missed after three attempts, pending |
| trim_mismatch_cold (project) | 1.5 C | 1.85 C three sigma about a mean of 0.23 C (band −1.63 to 2.08 C) | trim_mismatch, tt, 30 samples, −40 C | core extracted | missed after three attempts, pending |
| trim_two_point (project) | printed | 0.50 C (slow 0.31, fast −0.38) | model, tt, trim at 0 and 100 C | model fitted to the leaves extracted | printed |
| model_agreement | ±2 LSB | 0 LSB | model, tt, model against transistors | leaves extracted | met |
| logic_bench | 0 failures | 0 of 22,806 checks | logic, Verilator around the model | RTL and model | met |
| reset_test | 0 unknown bits | 0 | reset, Icarus | RTL | met |
| route_violations | 0 | 0 | flow, stock OpenROAD flow on sky130hd | routed controller | met |
| setup_slack_slow | ≥ 0 ns | 1.79 ns | flow, ss −40 C Liberty, 5% derate | routed controller | met |
| hold_slack_slow | ≥ 0 ns | 0.46 ns | flow, ss −40 C Liberty, 5% derate | routed controller | met |
| setup_slack_fast | ≥ 0 ns | 2.30 ns | flow, ff −40 C 1.95 V Liberty, 5% derate | routed controller | met |
| hold_slack_fast | ≥ 0 ns | 0.12 ns | flow, ff −40 C 1.95 V Liberty, 5% derate | routed controller | met |
| vptat_ceiling (core configuration) | 0.5 V | 0.485 V | core_vptat, fast | core extracted | met |
| delay_difference (comparator configuration) | ±2.5 ns | 16.69 ns (tt 12.80, fast 8.96) | comparator_delay, slow | comparator and tap extracted | missed, pending |
| ramp_capacitance (ramp_cap configuration) | 22.9 to 29.5 pF | 29.48 pF (tt 26.24, fast 23.19) | ramp_cap, slow | ramp_cap extracted | met |
| vth_settling (tap_select configuration) | 10 us | 8.38 us (tt 6.94, fast 5.68) | tap_select, slow | tap extracted | met |
| enable_delay (enable_latch configuration) | 50 ns | 4.71 ns (tt 2.60, fast 1.74) | enable_latch, slow | latch extracted | met |
| top_calibration (top configuration) | ±2 LSB | −1.19 LSB (tt −1.03, slow +1.04); a noiseless transient, and in the default mode the noise in d adds 3.4 LSB three sigma at tt (noise bench, leaves extracted) | convert, fast | top extracted | met |

The controller routes as 3,933 cells and 38,781 um² of cells on sky130hd (flow bench). Every drawn
cell has zero DRC errors in Magic and KLayout and matches its schematic in LVS, and the top cell's
LEF view passes signoff's lef check. The logic, reset and flow figures come from logic simulation
and the stock flow, with no analog netlist. `signoff/pending` lists every figure that misses, and
CI prints that list. The attempts behind the open rows are recorded in `runs/`, and the datasheet
is `doc/datasheet.rst`. Six planted faults (a leaky reset switch, a mid-tap one unit off, a mirror
unit in the wrong group in the core's layout, an input-pair unit of the comparator wired to the
other side, a count that misses an edge, and a gain word whose sign is inverted in the trim
arithmetic) are each caught by their rows or by LVS.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`).
It judges the rows of the locked specification and the project's own rows in `signoff/ladrem.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

## Use

These commands do all the set-up and running. Each builds the netlists from the schematics, the
core's layout and the controller's co-simulation library from source first.

| Command | What it does |
|---|---|
| `make top-layout top-lef top-png` | the drawn leaves, the top cell, its LEF view and its picture |
| `make convert` | one whole conversion at typical with the controller in the loop, printing the code, the controller's temperature output and its error |
| `make test` | what CI runs: the measurement tests, the controller's testbench, then `signoff run` on the configuration of each drawn leaf, of the top cell and of the whole sensor, and the pending list |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, timed at slow and fast |
| `make logic-test`, `make reset-test` | the Verilator logic bench around the model, and the Icarus reset test |
| `make trim TRIM_AT=27` | the trim words from an untrimmed conversion at 27 C (two temperatures in TRIM_AT give the two-point trim) |
| `make model-sweep calibration-record model-noise convert-points trim-points` | outside CI: the model's records at each corner and the transistor points beside them, untrimmed and trimmed, in `runs/` |
| `make datasheet-data datasheet-plots` | outside CI: the mismatch and trimmed mismatch records and the datasheet's curves |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges, recorded in `runs/crossings.rst` |

CI calls `.ci/run`, which installs the system packages that it needs and the Python packages of `requirements.txt`, and calls `make test`. On a clean clone with an empty HOME it took 24 minutes on the design machine's 8 cores. The drawn core, ramp capacitor, tap, latch and top cell ended SIGNOFF PASS, and the comparator and the whole sensor SIGNOFF OPEN with only the rows of the pending list open.
The design machine provides ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one leaf schematic per block, drawn in xschem |
| `layout/` | one Magic script per drawn cell (the core, the comparator, the ramp capacitor, the tap, the latch and the top cell), their shared procedures in `common.tcl`, and the LEF script |
| `spice/` | hand-written `ladrem_core.spice` and `ladrem_analog.spice` above the leaves |
| `rtl/`, `tb/` | the controller, its fixed-point transfer, its d_cosim wrapper and its testbenches |
| `benches/` | ngspice decks, one per bench |
| `ladrem/` | measurement code run as post scripts and command benches |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (whole sensor, each drawn leaf and the top cell), the locked rows and the pending list |
| `doc/` | datasheet, design review table, design notes, curves and pictures of the layouts |
| `runs/` | records of sign-off runs |
