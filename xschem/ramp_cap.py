import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

UNITS = 26
SIDE = 22.21  # um, 1.000 pF per unit at typical

cell = Schematic("ramp_cap", "26 pF ramp capacitor, 26 square MIM units of 1 pF, bottom plate on VSSA")
cell.port("RAMP")
cell.port("VSSA")

for index in range(UNITS):
    cell.mim(f"C{index + 1}", top="RAMP", bottom="VSSA", w=SIDE, l=SIDE,
             note="1 pF unit, 26 give 0.40 C per count and keep the comparator's supply-dependent delay small against the slope")

cell.write()
