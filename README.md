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
        |   +-----------+   STARTB     |  I_REF = 3 PTAT + 1 CTAT    |  (ramp  | ramp_cap    |  |
        |   +-----------+   VCG        |  R_PTAT with mid-tap        |  or     +-------------+  |
        +-->| ctat_gen  |------------->|  comparator bias IBCMP      |  dump)                   |
            +-----------+              +-----------------------------+                          |
                                  VPTAT, VHALF --> tap_select (HALF) --> VTH                    |
                      SEN --->+--------------+                    |                             |
                      CLR --->| enable_latch |<------ CMP ---[ comparator ]<--------------------+
                              +--------------+---> EN, ENB, RST
 ladrem_ctrl (SystemVerilog): SEN, HALF, CLR out, EN in; counts both clock edges, calibrates, codes
```

## Results

The first cut, every block as transistors from its schematic with estimated wire loads, judged by
`signoff run signoff/ladrem.toml`. Each figure is the worst over the corners that its row names
(tt: 1.8 V, 27 C; slow: ss, 1.62 V, −40 C, passives high; fast: ff, 1.98 V, 120 C, passives low).

| Row | Limit | Figure | Run (bench, corner, netlist) | Status |
|---|---|---|---|---|
| conversion_typical | ±2 LSB | −1.25 LSB | convert, tt, schematic | met |
| calibration | ±2 LSB | −3.48 LSB (slow −2.81, tt −1.25) | convert, fast, schematic | missed, pending |
| raw_error | printed | 5.11 LSB | convert, tt, schematic | stretch |
| nonlinearity | 1.5 C | 0.91 C | linearity, slow, schematic | met |
| vptat_ceiling | 0.5 V | 0.481 V | linearity, fast, schematic | met |
| resolution | 0.5 C | 0.431 C | resolution, tt, schematic | met |
| supply_sensitivity | 2 C/V | 1.71 C/V | supply, fast at 27 C, schematic | met |
| mismatch | 4 C sigma | 5.13 C | mismatch, tt, 30 samples, schematic | missed, pending |
| active_current | 8 uA | 2.34 uA | convert, tt, schematic | met |
| idle_current | 300 nA | 7.3 nA | convert, fast, schematic | met |
| switch_leakage | 0.1 % | 0.017 % | ramp, fast, schematic | met |
| ptat_startup | 20 us | 14.9 us | startup, slow at −40 C, schematic | met |
| ctat_stability | 60 deg | 84.1 deg | ctat_loop, fast, schematic | met |
| nonlinearity_stretch | 0.5 C | 0.91 C | linearity, slow, schematic | stretch, missed |
| energy | 200 pJ | 325 pJ | convert, tt, schematic | stretch, missed |
| calibration_drift (project) | ±2 LSB | −3.62 LSB | drift, fast, schematic | missed, pending |
| calibration_noise (project) | 0.25 LSB | 4.33 LSB | noise, slow, schematic (estimate) | missed, pending |

The model, the logic bench, the Icarus reset test, the controller's flow, the core's layout and the
planted faults are not built yet. `signoff/pending` lists them with every row that misses, and CI
prints that list. The run behind the table is recorded in `runs/first_cut.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`).
It judges the rows of the locked specification and the project's own rows in `signoff/ladrem.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

## Use

Two commands do all the set-up and running. Both build the netlists from the schematics and the
controller's co-simulation library from source first.

| Command | What it does |
|---|---|
| `make convert` | one whole conversion at typical with the controller in the loop, printing the code and its error |
| `make test` | what CI runs: schematic freshness, the measurement tests, the controller's testbench, then `signoff run` and the pending list |

CI calls `.ci/run`, which installs the Python packages of `requirements.txt` and calls `make test`.
The design machine provides ngspice with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, the
sky130A kit under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one leaf schematic per block, typed out by the Python description of the same name (`make schematics`) |
| `spice/` | hand-written `ladrem_core.spice` and `ladrem_analog.spice` above the leaves |
| `rtl/`, `tb/` | the controller, its d_cosim wrapper and its self-checking testbench |
| `benches/` | ngspice decks, one per bench |
| `ladrem/` | measurement code run as post scripts and command benches |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked rows and the pending list |
| `doc/` | design review table and design notes |
| `runs/` | records of sign-off runs |
