import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("ptat_gen", "Self-biased subthreshold pair at 1:8. I_PTAT = n U_T ln 8 / R_B1, about 200 nA at 27 C")
cell.port("VDDA")
cell.port("VSSA")
cell.port("EN", "in")
cell.port("ENB", "in")
cell.port("VPG", "out")
cell.port("VPC", "out")
cell.port("STARTB", "out")

UNIT = dict(w=1, l=20)
UNIT_NOTE = "mirror unit, 50 nA, strong enough inversion for matching"
PAIR = dict(w=10, l=5)
RESISTOR = dict(w=0.69, l=100)

# PMOS MIRROR
for k in range(4):
    cell.pfet_lvt(f"MP1_{k}", d="NX1", g="VPG", s="VDDA", b="VDDA", **UNIT, note=UNIT_NOTE)
cell.pfet_lvt("MPC1", d="NG", g="VPC", s="NX1", b="VDDA", w=4, l=1, note="cascode, wide for low V_SG")
for k in range(4):
    cell.pfet_lvt(f"MP2_{k}", d="NX2", g="VPG", s="VDDA", b="VDDA", **UNIT, note=UNIT_NOTE)
cell.pfet_lvt("MPC2", d="VPG", g="VPC", s="NX2", b="VDDA", w=4, l=1, note="cascode, wide-swing diode on VPG")

# SUBTHRESHOLD PAIR
cell.nfet("MN1", d="NG", g="NG", s="VSSA", b="VSSA", **PAIR, note="pair unit, inversion near 0.2, 50 um2 for offset")
for k in range(8):
    cell.nfet(f"MN2_{k}", d="ND2", g="NG", s="NR", b="VSSA", **PAIR, note="8x side, same unit as MN1")
cell.nfet("MNC2", d="VPG", g="VNC", s="ND2", b="VSSA", w=20, l=0.5,
          note="cascode on the 8x drain, low V_GS keeps MN2 saturated")
for k in range(7):
    cell.res(f"RB1_{k}", p="NR" if k == 0 else f"NR{k}", m="VSSA" if k == 6 else f"NR{k + 1}", b="VSSA", **RESISTOR,
             note="R_B1 unit, shared with R_PTAT and R_B2")

# CASCODE BIAS
cell.pfet_lvt("MP3", d="NX3", g="VPG", s="VDDA", b="VDDA", **UNIT, note=UNIT_NOTE)
cell.pfet_lvt("MPC3", d="VNC", g="VPC", s="NX3", b="VDDA", w=4, l=1, note="cascode")
# W = 0.42 at L = 20 has a broken ss model in this kit (singular matrix), so the diode is 0.5 wide.
cell.nfet("MNB", d="VNC", g="VNC", s="VSSA", b="VSSA", w=0.5, l=20, note="long diode sets VNC near 0.68 V")
cell.nfet("MN4", d="VPC", g="NG", s="VSSA", b="VSSA", w=6.25, l=6, note="half of MN1 current for the cascode bias")
cell.pfet_lvt("MPB_0", d="VPC", g="VPC", s="PB", b="VDDA", **UNIT, note="two units in series, V_SD of units near 0.25 V")
cell.pfet_lvt("MPB_1", d="PB", g="VPC", s="VDDA", b="VDDA", **UNIT, note="second half of the composite diode")

# START-UP
# STARTB is low while the loop starts and is charged by a copy of the mirror current. The
# capacitor keeps the window open until the current is near its final value, since at fast
# 120 C a bare node closed it at a few nA and the loop then crept up for 20 us.
cell.pfet_lvt("MS1", d="STARTB", g="VPG", s="VDDA", b="VDDA", w=0.42, l=4, note="ends the window once current flows")
cell.mim("CS", top="STARTB", bottom="VSSA", w=5, l=5, note="window timing, about 50 fF")
cell.nfet("MS2", d="STARTB", g="VSSA", s="VSSA", b="VSSA", w=1, l=0.5, note="off-state leaker, defines STARTB at DC")
cell.pfet("MS3", d="NSE", g="ENB", s="VDDA", b="VDDA", w=0.42, l=0.5, note="no injection while idle")
cell.pfet("MS4", d="NG", g="STARTB", s="NSE", b="VDDA", w=0.42, l=1, note="injects into the pair gate")
cell.pfet("MS5", d="VNC", g="STARTB", s="NSE", b="VDDA", w=0.42, l=1, note="lifts VNC, whose own bias needs VPG")

# POWER-DOWN
cell.pfet("MPD1", d="VPG", g="EN", s="VDDA", b="VDDA", w=0.42, l=1, note="idle, L 1 for leakage at fast 120 C")
cell.pfet("MPD2", d="VPC", g="EN", s="VDDA", b="VDDA", w=0.42, l=1, note="idle")
cell.nfet("MND1", d="NG", g="ENB", s="VSSA", b="VSSA", w=0.42, l=1, note="idle")
cell.nfet("MND2", d="VNC", g="ENB", s="VSSA", b="VSSA", w=0.42, l=1, note="idle")
cell.nfet("MND3", d="STARTB", g="ENB", s="VSSA", b="VSSA", w=0.42, l=1, note="idle, rearms the start-up window")

cell.write()
