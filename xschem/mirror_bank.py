import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("mirror_bank", "Cascoded unit copies of I_PTAT (VPG) and I_CTAT (VCG). I_REF = 3 PTAT + 2 CTAT units, I_V = 8 PTAT units into R_PTAT")
cell.port("VDDA")
cell.port("VSSA")
cell.port("VPG", "in")
cell.port("VPC", "in")
cell.port("VCG", "in")
cell.port("IREF", "out")
cell.port("VPTAT", "out")
cell.port("VHALF", "out")
cell.port("IBCT", "out")
cell.port("IBCMP", "out")

UNIT = dict(w=0.5, l=20)
CASCODE = dict(w=4, l=1)
RESISTOR = dict(w=0.69, l=100)
TAPS = 22


# Each unit is two 0.5/20 devices in series, the unit of ptat_gen and ctat_gen.
def units(name, gates, drain):
    for k, gate in enumerate(gates):
        kind = "PTAT" if gate == "VPG" else "CTAT"
        cell.pfet_lvt(f"{name}_{k}A", d=drain, g=gate, s=f"{name}_{k}S", b="VDDA", **UNIT, note=f"{kind} unit half")
        cell.pfet_lvt(f"{name}_{k}B", d=f"{name}_{k}S", g=gate, s="VDDA", b="VDDA", **UNIT, note=f"{kind} unit half")


def group(name, gates, drain, output, note):
    units(name, gates, drain)
    cell.pfet_lvt(f"{name}C", d=output, g="VPC", s=drain, b="VDDA", **CASCODE, note=note)


# I_V AND R_PTAT
group("MV", ["VPG"] * 8, "NXV", "VPTAT", "cascode, I_V of eight units")
for k in range(TAPS):
    top = "VPTAT" if k == 0 else ("VHALF" if k == TAPS // 2 else f"NR{k}")
    bottom = "VSSA" if k == TAPS - 1 else ("VHALF" if k == TAPS // 2 - 1 else f"NR{k + 1}")
    cell.res(f"RP_{k}", p=top, m=bottom, b="VSSA", **RESISTOR, note="R_PTAT unit, 22 set V_PTAT near 0.485 V at 120 C")

# I_REF
group("MR", ["VPG"] * 3 + ["VCG"] * 2, "NXR", "IREF", "cascode, output swings to 0.5 V on RAMP")

# BIASES
# M1 takes the CTAT bias through its logarithm only, and a cascode here had no room at slow
# and -40 C, where M1's drain sits near 1.15 V.
units("MB", ["VPG"], "IBCT")
group("MK", ["VPG"] * 3 + ["VCG"] * 2, "NXK", "IBCMP", "cascode, comparator bias equal to I_REF")

cell.write()
