import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("ramp_switch", "While RST is high IREF is dumped to VSSA and RAMP is shorted. When RST falls IREF is steered onto RAMP")
cell.port("VDDA")
cell.port("VSSA")
cell.port("RST", "in")
cell.port("IREF")
cell.port("RAMP")

# RST COMPLEMENT
cell.pfet("MP1", d="RSTB", g="RST", s="VDDA", b="VDDA", w=0.42, l=1, note="weak pull-up, steering closes after reset opens")
cell.nfet("MN1", d="RSTB", g="RST", s="VSSA", b="VSSA", w=0.42, l=0.15, note="fast pull-down, steering opens first at reset")

# SWITCHES
# The three switches are the same device. The channel charge that the steering switch takes
# from RAMP when it closes balances the half channels that reset and dump leave behind. At
# fast 120 C the off current is mostly junction leakage, so a longer L buys little and only
# adds charge to cancel.
cell.nfet("MN2", d="RAMP", g="RST", s="VSSA", b="VSSA", w=0.42, l=1, note="reset, L 1 keeps channel charge small")
cell.nfet("MN3", d="IREF", g="RST", s="VSSA", b="VSSA", w=0.42, l=1, note="dump, same as reset")
cell.nfet("MN4", d="IREF", g="RSTB", s="RAMP", b="VSSA", w=0.42, l=1, note="steering, same as reset to cancel its charge")

cell.write()
