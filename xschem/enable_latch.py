import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

# Minimum-length pfets leak about 0.2 uA per um at ff, 120 C and 1.98 V. L = 0.25 um
# brings that down to tens of pA per um.
PFET_L = 0.25

cell = Schematic("enable_latch", "Set-dominant NOR latch. SEN sets it, CMP or CLR resets it, RST is SEN or not EN")
cell.port("VDDA")
cell.port("VSSA")
cell.port("SEN", "in")
cell.port("CMP", "in")
cell.port("CLR", "in")
cell.port("EN", "out")
cell.port("ENB", "out")
cell.port("RST", "out")


def nor(name, a, b, y):
    cell.pfet(f"MP{name}A", d=f"{y}_P", g=a, s="VDDA", b="VDDA", w=0.84, l=PFET_L, note="series pair, L 0.25 for leakage")
    cell.pfet(f"MP{name}B", d=y, g=b, s=f"{y}_P", b="VDDA", w=0.84, l=PFET_L, note="series pair, L 0.25 for leakage")
    cell.nfet(f"MN{name}A", d=y, g=a, s="VSSA", b="VSSA", w=0.42, l=0.15, note="minimum, speed not critical")
    cell.nfet(f"MN{name}B", d=y, g=b, s="VSSA", b="VSSA", w=0.42, l=0.15, note="minimum, speed not critical")


def inverter(name, a, y, wn, wp, note, fingers=1):
    cell.pfet(f"MP{name}", d=y, g=a, s="VDDA", b="VDDA", w=wp, l=PFET_L, note=note, fingers=fingers)
    cell.nfet(f"MN{name}", d=y, g=a, s="VSSA", b="VSSA", w=wn, l=0.15, note=note, fingers=fingers)


# RESET GATED BY SEN
nor("1", "CMP", "CLR", "RESETB")
nor("2", "SEN", "RESETB", "RESET")

# LATCH
nor("3", "SEN", "Q", "QB")
nor("4", "RESET", "QB", "Q")

# RAMP RESET
nor("5", "SEN", "QB", "RUN")
inverter("6", "RUN", "RST", 0.84, 1.68, "drives ramp_switch, about 50 fF")

# ENABLE DRIVERS
# Both outputs are taken from QB, so they change only after the loop has flipped. A CMP
# pulse that ends as soon as EN falls therefore still leaves the latch reset.
inverter("7", "QB", "QA", 0.42, 0.84, "first stage of the output taper")
inverter("8", "QA", "QC", 0.42, 0.84, "extra inversion for EN")
inverter("9", "QC", "EN", 2, 6, "drives about 0.4 pF of switch gates", fingers=2)
inverter("10", "QA", "ENB", 2, 6, "drives about 0.4 pF of switch gates", fingers=2)

# WIRING
cell.wire("CW1", "EN", "100f", note="route to the power-down switches")
cell.wire("CW2", "ENB", "100f", note="route to the power-down switches")
cell.wire("CW3", "RST", "10f", note="route to ramp_switch")
cell.wire("CW4", "Q", "2f")
cell.wire("CW5", "QB", "2f")

cell.write()
