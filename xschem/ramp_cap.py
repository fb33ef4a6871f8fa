import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

UNITS = 32
SIDE = 22.21  # um, 1.000 pF per unit at typical

cell = Schematic("ramp_cap", "32 pF ramp capacitor, 32 square MIM units of 1 pF, bottom plate on VSSA")
cell.port("RAMP")
cell.port("VSSA")

for index in range(UNITS):
    cell.mim(f"C{index + 1}", top="RAMP", bottom="VSSA", w=SIDE, l=SIDE,
             note="1 pF unit, 32 of them restore the slope lost to the tilt")

cell.write()
