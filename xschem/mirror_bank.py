import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("mirror_bank", "Cascoded unit copies of I_PTAT (VPG) and I_CTAT (VCG). I_REF = 3 PTAT + 1 CTAT units, I_V = 4 PTAT units into R_PTAT")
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

UNIT = dict(w=1, l=20)
CASCODE = dict(w=4, l=1)
RESISTOR = dict(w=0.69, l=100)


def group(name, gates, drain, output, note):
    for k, gate in enumerate(gates):
        kind = "PTAT" if gate == "VPG" else "CTAT"
        cell.pfet_lvt(f"{name}_{k}", d=drain, g=gate, s="VDDA", b="VDDA", **UNIT, note=f"{kind} unit")
    cell.pfet_lvt(f"{name}C", d=output, g="VPC", s=drain, b="VDDA", **CASCODE, note=note)


# I_V AND R_PTAT
group("MV", ["VPG"] * 4, "NXV", "VPTAT", "cascode, I_V equal to I_PTAT")
for k in range(38):
    top = "VPTAT" if k == 0 else ("VHALF" if k == 19 else f"NR{k}")
    bottom = "VSSA" if k == 37 else ("VHALF" if k == 18 else f"NR{k + 1}")
    cell.res(f"RP_{k}", p=top, m=bottom, b="VSSA", **RESISTOR, note="R_PTAT unit, 38 set V_PTAT near 0.47 V at 120 C")

# I_REF
group("MR", ["VPG"] * 3 + ["VCG"], "NXR", "IREF", "cascode, output swings to 0.5 V on RAMP")

# BIASES
group("MB", ["VPG"], "NXB", "IBCT", "cascode, bias of the CTAT V_GS device")
group("MK", ["VPG"] * 3 + ["VCG"], "NXK", "IBCMP", "cascode, comparator bias with the tilt of I_REF")

cell.write()
