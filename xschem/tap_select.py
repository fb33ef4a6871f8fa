import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("tap_select", "VTH follows VHALF while HALF is high and VPTAT while HALF is low, with a 1 pF filter")
cell.port("VDDA")
cell.port("VSSA")
cell.port("HALF", "in")
cell.port("VPTAT")
cell.port("VHALF")
cell.port("VTH", "out")

# HALF COMPLEMENT
cell.pfet("MP1", d="HALFB", g="HALF", s="VDDA", b="VDDA", w=0.42, l=0.25, note="L 0.25 for leakage at fast 120 C")
cell.nfet("MN1", d="HALFB", g="HALF", s="VSSA", b="VSSA", w=0.42, l=0.15, note="minimum, drives two switch gates")

# TRANSMISSION GATES
# At 0.14 to 0.5 V only the nfets conduct. The pfets are kept at the nfet size so their
# overlap charge cancels the nfet feedthrough when HALF toggles.
cell.nfet("MN2", d="VHALF", g="HALF", s="VTH", b="VSSA", w=0.42, l=0.5, note="on resistance far below 0.4 Mohm")
cell.pfet("MP2", d="VHALF", g="HALFB", s="VTH", b="VDDA", w=0.42, l=0.5, note="matches MN2 overlap charge")
cell.nfet("MN3", d="VPTAT", g="HALFB", s="VTH", b="VSSA", w=0.42, l=0.5, note="on resistance far below 1.5 Mohm")
cell.pfet("MP3", d="VPTAT", g="HALF", s="VTH", b="VDDA", w=0.42, l=0.5, note="matches MN3 overlap charge")

# FILTER
cell.mim("C1", top="VTH", bottom="VSSA", w=22.21, l=22.21, note="1 pF noise filter, one ramp_cap unit")

# WIRING
cell.wire("CW1", "VTH", "10f", note="route to the comparator")
cell.wire("CW2", "VPTAT", "5f")
cell.wire("CW3", "VHALF", "5f")
cell.wire("CW4", "HALFB", "2f")

cell.write()
