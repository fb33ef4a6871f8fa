Leaf schematics drawn in xschem
===============================

Every leaf is drawn by hand in xschem, and the .sch files are the source. Each new netlist was
compared with the one that the cell's Python description typed out before, which was the version on
main when the cell was drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Netgen
     - Parameter differences
   * - enable_latch
     - 30 MOS, 5 wire capacitors
     - Circuits match uniquely, 35 devices, 20 nets
     - nrd and nrs, at most 1.1e-4 relative
   * - ramp_switch
     - 5 MOS
     - Circuits match uniquely, 5 devices, 6 nets
     - nrd and nrs, at most 3.4e-5 relative
   * - ramp_cap
     - 32 MIM units
     - Circuits match uniquely, 32 units merged into one on both sides, 2 nets
     - none
   * - comparator
     - 41 MOS (26 of them in three instance arrays), 8 wire capacitors
     - Circuits match uniquely, 49 devices merged into 26 on both sides, 14 nets
     - nrd and nrs, at most 2.8e-4 relative
   * - tap_select
     - 6 MOS, 1 MIM unit, 4 wire capacitors
     - Circuits match uniquely, 11 devices, 7 nets
     - nrd and nrs, at most 3.4e-5 relative
   * - ptat_gen
     - 73 MOS (50 of them in six instance arrays), 16 resistor units in two arrays, 1 MIM unit
     - Circuits match uniquely, 90 devices merged into 59 on both sides, 36 nets
     - ad and as at most 2.8e-4, nrd and nrs at most 1.4e-4 relative
   * - ctat_gen
     - 15 MOS (8 of them in two instance arrays), 55 resistor units in one array, 1 MIM unit
     - Circuits match uniquely, 71 devices merged into 17 on both sides, 15 nets
     - nrd and nrs, at most 3.4e-5 relative
   * - mirror_bank
     - 41 MOS (36 of them in ten instance arrays), 22 resistor units in two arrays
     - Circuits match uniquely, 63 devices merged into 43 on both sides, 32 nets
     - none

In the first five cells device names, nodes, models and the .subckt port order are the same in both
netlists. The only names that changed are those of instance array units. The capacitor units of
ramp_cap were C1 to C32 and are C[31] to C[0] now. In comparator MNBIAS1 to MNBIAS4, MPTAIL1 to
MPTAIL18 and MPLOAD1 to MPLOAD4 became MNBIAS[3:0], MPTAIL[17:0] and MPLOAD[3:0], and xschem writes
each array from its highest index down. For the parameter comparison NAME[k] was renamed NAME(k+1)
in the new comparator and tap_select netlists, after which names, nodes, models and values are
equal. The units of an array are identical, so the pairing is arbitrary. Apart from the order inside
each array, the devices of both cells appear in the same order as before. W, L, nf, ad, as, pd, ps
and mult are equal on every device of the five cells.

In ptat_gen, ctat_gen and mirror_bank a mirror unit is two devices in series, NAME_kA and
NAME_kB with the node NAME_kS between them. Each group of units is now a pair of arrays NAMEA and
NAMEB with the middle nodes on the bus NAMES, so MP1_3A, MP1_3B and MP1_3S are MP1A[3], MP1B[3]
and MP1S[3] (MP1, MP2, MD, MV, MR and MK). The units of MR and MK with a VCG gate are arrays of
their own, MRA[4:3] and MRB[4:3] beside MRA[2:0] and MRB[2:0]. MN1_k, MN2_k, RB1_k, RB2_k and RP_k
are MN1[k], MN2[k], RB1[k], RB2[k] and RP[k]. The resistor strings are arrays whose ends are bus
labels, so their inner nodes are bus bits: NR0_k and NR1_k of ptat_gen are NR0[k] and NR1[k], NXk of
ctat_gen is NX[k] and NRk of mirror_bank is NR[k]. Single instances keep their names (MP3A, MP3B,
MPB_0A to MPB_1B, MNB_0, MNB_1 and MB_0A, MB_0B with MP3S, MPB_0S, MPB_1S and MB_0S), and so do
the ports, the port order and every other net. The strings are written from their top end
(RB1[0:7], RB1[8:15], RB2[0:54], RP[0:10], RP[11:21]) and keep the old order. Each MOS array is
written from its highest index down, and an A array comes before its B array, where the old
netlists alternated A and B unit by unit. For the parameter comparison every name was mapped back,
after which names, nodes, models and values are equal in all three cells. In mirror_bank Netgen
reported 15 symmetries among identical units and resolved them, and the result is still a unique
match.

The MOS instances keep the kit symbols' junction expressions, which give nrd = nrs = 0.29/W
exactly. The description helper rounded that to four digits (0.6905 against 0.690476 at
W = 0.42 um), and that rounding is the whole difference. In comparator the largest is MNGAIN's
0.1208 against 0.120833 at W = 2.4 um. The helper rounded ad and as the same way, which shows only
in ptat_gen's MN4 (1.812 against 1.8125 at W = 6.25 um).

Commands
--------

The commands below loop over ``$cells``, which was ``enable_latch ramp_switch ramp_cap`` for the
first three cells, ``comparator tap_select`` for the next two and ``ptat_gen ctat_gen mirror_bank``
for the last three. Old netlists from main, new ones from the Makefile:

.. code-block:: sh

   mkdir -p build/compare/old build/compare/lvs
   for cell in $cells; do
     git show main:xschem/$cell.sch > build/compare/old/$cell.sch
     xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory' \
       -o $PWD/build/compare/old build/compare/old/$cell.sch
   done
   make netlists

Netgen, with the .subckt lines restored as for the core schematic, and the port order, which Netgen
does not check:

.. code-block:: sh

   for cell in $cells; do
     lvs=build/compare/lvs/$cell
     sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/compare/old/$cell.spice > $lvs.old.spice
     sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/$cell.spice > $lvs.new.spice
     netgen -batch lvs "$lvs.old.spice $cell" "$lvs.new.spice $cell" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $lvs.out > $lvs.log
     grep 'Final result' $lvs.out
     diff <(grep '^\.subckt' $lvs.old.spice) <(grep '^\.subckt' $lvs.new.spice) && echo "$cell ports equal"
   done

Netgen treats the kit devices as black boxes here, so it compares connections only. The parameters
were compared by evaluating each device line, the kit's expressions included:

.. code-block:: sh

   cat > build/compare/params.py <<'EOF'
   import re, sys

   def devices(path):
       text = open(path).read().replace("\n+", " ")
       for line in text.splitlines():
           if line[:1] in "XC":
               params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
               scope = {k: float(params[k]) for k in ("W", "L", "nf") if k in params}
               values = {k: eval(v.strip("'"), {"int": int}, scope) if v[0] == "'" else v for k, v in params.items()}
               words = line.split("=")[0].split()[:-1]
               yield words[0], tuple(words[1:]), values

   old, new = (sorted(devices(path)) for path in sys.argv[1:3])
   print(len(old), "against", len(new), "devices")
   print("names", "equal" if [d[0] for d in old] == [d[0] for d in new] else "differ")
   print("nodes, models and values", "equal" if sorted(d[1] for d in old) == sorted(d[1] for d in new) else "differ")
   for key in "W L nf ad as pd ps nrd nrs mult MF".split():
       pairs = [(float(a[2][key]), float(b[2][key])) for a, b in zip(old, new) if key in a[2]]
       if pairs:
           worst = max(abs(a - b) / abs(a) for a, b in pairs)
           print(f"{key}: largest relative difference {worst if worst > 1e-12 else 0:.2g} over {len(pairs)}")
   EOF
   for cell in enable_latch ramp_switch ramp_cap; do
     python3 build/compare/params.py build/compare/old/$cell.spice build/xschem/$cell.spice
   done

For comparator and tap_select the array units were renamed back first:

.. code-block:: sh

   for cell in comparator tap_select; do
     perl -pe 's/^(X\w+)\[(\d+)\]/$1.($2+1)/e' build/xschem/$cell.spice > build/compare/$cell.renamed.spice
     python3 build/compare/params.py build/compare/old/$cell.spice build/compare/$cell.renamed.spice
   done

For ptat_gen, ctat_gen and mirror_bank the names were mapped back as described above:

.. code-block:: sh

   perl -pe 's/(MP[123]|MPB)([ABS])\[(\d+)\]/$1_$3$2/g; s/(MN[12]|RB1|NR[01])\[(\d+)\]/$1_$2/g' \
     build/xschem/ptat_gen.spice > build/compare/ptat_gen.renamed.spice
   perl -pe 's/(MD)([ABS])\[(\d+)\]/$1_$3$2/g; s/RB2\[(\d+)\]/RB2_$1/g; s/NX\[(\d+)\]/NX$1/g' \
     build/xschem/ctat_gen.spice > build/compare/ctat_gen.renamed.spice
   perl -pe 's/(M[VRK])([ABS])\[(\d+)\]/$1_$3$2/g; s/RP\[(\d+)\]/RP_$1/g; s/NR\[(\d+)\]/NR$1/g' \
     build/xschem/mirror_bank.spice > build/compare/mirror_bank.renamed.spice
   for cell in ptat_gen ctat_gen mirror_bank; do
     python3 build/compare/params.py build/compare/old/$cell.spice build/compare/$cell.renamed.spice
   done

Each of the three files was also re-saved by xschem after a netlist pass, which rewrites the net name
of every wire from its connections, and compared byte for byte with the file as written:

.. code-block:: sh

   for cell in ptat_gen ctat_gen mirror_bank; do
     xschem -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory' \
       --command "xschem netlist; xschem saveas $PWD/build/compare/$cell.resaved.sch; exit" xschem/$cell.sch
     cmp xschem/$cell.sch build/compare/$cell.resaved.sch && echo "$cell re-saved equal"
   done

Sign-off after the change
-------------------------

``make netlists`` builds all eight leaves and ``make check-schematics`` passes on the five cells
that still have descriptions.

``signoff run signoff/ladrem_core.toml`` passes, with LVS of the drawn core against the schematic at
156 devices and 11 ports, and vptat_ceiling at 0.480926 V (fast, 120 C), the same as with the
ramp_switch netlist from main.

The convert bench at tt was run on the new netlists and, for reference, on the netlists from main
copied into build/xschem (with ``--out build/signoff/sch-convert-old``):

.. code-block:: sh

   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/sch-convert -j 1

.. list-table::
   :header-rows: 1

   * - Netlists
     - error_lsb
     - analog_error_lsb
     - idle_na
     - supply_ua
   * - main
     - -1.1786
     - -0.17863
     - 0.63679
     - 2.3165
   * - drawn
     - -1.1787
     - -0.17872
     - 0.63679
     - 2.3165

Every other figure of the bench is the same. The 9e-5 LSB in the analog error comes from
enable_latch alone. With the rounded nrd and nrs written back into its new netlist the bench gives
-1.1786 again, and the drawn ramp_switch and ramp_cap leave the figures unchanged.

Sign-off after comparator and tap_select
----------------------------------------

``make netlists`` builds all eight leaves, ``make check-schematics`` passes on the three cells that
still have descriptions (ptat_gen, ctat_gen and mirror_bank), and ``make python-test`` passes.

The convert bench at tt was run on the new netlists and, for reference, with main's comparator and
tap_select netlists copied into build/xschem (with ``--out build/signoff/sch2-convert-old``):

.. code-block:: sh

   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/sch2-convert -j 1

.. list-table::
   :header-rows: 1

   * - Netlists
     - error_lsb
     - analog_error_lsb
     - idle_na
     - supply_ua
   * - main
     - -1.0247
     - -0.024702
     - 0.48096
     - 2.8514
   * - drawn
     - -1.0247
     - -0.024695
     - 0.48114
     - 2.8514

The code, offset and reference counts, the raw error, the energy and the ramp start voltage are the
same in both runs.

Sign-off after ptat_gen, ctat_gen and mirror_bank
-------------------------------------------------

The Python descriptions and their writer are gone, and with them the ``schematics`` and
``check-schematics`` targets. ``make netlists python-test`` builds all eight leaves and passes its
71 tests.

``signoff run signoff/ladrem_core.toml`` fails LVS with 17 against 18 nfet_01v8 and 20 against 91
pfet_01v8_lvt (parallel ones as one) and 33 against 75 nets. The drawn core still has the single
1/20 mirror devices from before the two-device units, and the run with main's three netlists in
build/xschem gives the same message word for word. DRC, extraction and vptat_ceiling pass, the
latter at 0.477609, 0.475885 and 0.480926 V (tt, slow, fast at 120 C) on the extracted layout.

The convert bench at tt was run on the new netlists and, with main's three netlists copied into
build/xschem, on the old ones (with ``--out build/signoff/sch3-convert-old``):

.. code-block:: sh

   signoff sim signoff/ladrem.toml convert --corner tt --out build/signoff/sch3-convert -j 1

.. list-table::
   :header-rows: 1

   * - Netlists
     - error_lsb
     - analog_error_lsb
     - idle_na
     - supply_ua
   * - main
     - -1.0641
     - -0.064117
     - 0.47194
     - 3.4835
   * - drawn
     - -1.0641
     - -0.064124
     - 0.47193
     - 3.4835

The code, offset and reference counts, the raw error, the energy and the ramp start voltage are the
same in both runs. The energy row reads 411.7 pJ in both, against its limit of 200 pJ.
