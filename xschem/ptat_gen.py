import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("ptat_gen", "Self-biased subthreshold pair at 2:16. I_PTAT = U_T ln 8 / R_B1 with R_B1 of 4 units, about 350 nA a branch at 27 C")
cell.port("VDDA")
cell.port("VSSA")
cell.port("EN", "in")
cell.port("ENB", "in")
cell.port("VPG", "out")
cell.port("VPC", "out")
cell.port("STARTB", "out")

UNIT = dict(w=0.5, l=20)
UNIT_NOTE = "mirror unit half, two in series make L = 40 at 44 nA"
PAIR = dict(w=10, l=5, fingers=2)
RESISTOR = dict(w=0.69, l=100)


# A mirror unit is two 0.5/20 devices in series. It runs at a higher inversion level than one 1/20
# device of the same gate area, so its current mismatches about 0.6 times as much.
def unit(name, drain, gate, source="VDDA", note=UNIT_NOTE):
    cell.pfet_lvt(f"{name}A", d=drain, g=gate, s=f"{name}S", b="VDDA", **UNIT, note=note)
    cell.pfet_lvt(f"{name}B", d=f"{name}S", g=gate, s=source, b="VDDA", **UNIT, note=note)


# PMOS MIRROR
for k in range(8):
    unit(f"MP1_{k}", "NX1", "VPG")
cell.pfet_lvt("MPC1", d="NG", g="VPC", s="NX1", b="VDDA", w=4, l=1, note="cascode, wide for low V_SG")
# Eight units a branch rather than four double the diode's transconductance on VPG, which
# carries every mirror gate, and bring the line's time constant back to about 3 us.
for k in range(8):
    unit(f"MP2_{k}", "NX2", "VPG")
cell.pfet_lvt("MPC2", d="VPG", g="VPC", s="NX2", b="VDDA", w=4, l=1, note="cascode, wide-swing diode on VPG")

# SUBTHRESHOLD PAIR
for k in range(2):
    cell.nfet(f"MN1_{k}", d="NG", g="NG", s="VSSA", b="VSSA", **PAIR, note="pair unit, 175 nA, two fingers halve the drain junction")
for k in range(16):
    cell.nfet(f"MN2_{k}", d="ND2", g="NG", s="NR", b="VSSA", **PAIR, note="16x side, same unit as MN1")
cell.nfet("MNC2", d="VPG", g="VNC", s="ND2", b="VSSA", w=12, l=0.5,
          note="cascode on the 16x drain, small junction, low V_GS keeps MN2 saturated")
# R_B1 is two parallel strings of eight units, so the unit stays the one of R_PTAT and R_B2.
for string in range(2):
    for k in range(8):
        top = "NR" if k == 0 else f"NR{string}_{k}"
        bottom = "VSSA" if k == 7 else f"NR{string}_{k + 1}"
        cell.res(f"RB1_{8 * string + k}", p=top, m=bottom, b="VSSA", **RESISTOR,
                 note="R_B1 unit, shared with R_PTAT and R_B2")

# CASCODE BIAS
unit("MP3", "NX3", "VPG")
cell.pfet_lvt("MPC3", d="VNC", g="VPC", s="NX3", b="VDDA", w=4, l=1, note="cascode")
# W = 0.42 at L = 20 has a broken ss model in this kit (singular matrix), so the diode is 0.5 wide.
cell.nfet("MNB_0", d="VNC", g="VNC", s="NB", b="VSSA", w=0.5, l=20, note="two long devices set VNC near 0.73 V")
cell.nfet("MNB_1", d="NB", g="VNC", s="VSSA", b="VSSA", w=0.5, l=20, note="second half of the VNC diode")
cell.nfet("MN4", d="VPC", g="NG", s="VSSA", b="VSSA", w=6.25, l=6, note="half of an MN1 unit current for the cascode bias")
unit("MPB_0", "VPC", "VPC", source="PB", note="two units in series, unit V_SD 0.5 to 0.7 V")
unit("MPB_1", "PB", "VPC", note="second half of the composite diode")

# START-UP
# STARTB is low while the loop starts and is charged by a weak copy of the mirror current. The
# window must stay open until the loop current is near its final value, because the loop creeps
# the rest of the way with the line time constant. The copy is a long device and the capacitor
# about 100 fF, which closes the window at about three quarters of the final current.
cell.pfet_lvt("MS1", d="STARTB", g="VPG", s="VDDA", b="VDDA", w=0.42, l=20, note="ends the window once current flows")
cell.mim("CS", top="STARTB", bottom="VSSA", w=7, l=7, note="window timing, about 100 fF")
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
