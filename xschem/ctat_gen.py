import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("ctat_gen", "M2 forces the weak-inversion V_GS of M1 across R_B2. I_CTAT = V_GS1 / R_B2 flows in the VCG diode")
cell.port("VDDA")
cell.port("VSSA")
cell.port("EN", "in")
cell.port("ENB", "in")
cell.port("IB", "in")
cell.port("VCG", "out")
cell.port("STARTB", "in")
cell.port("VX", "out")
cell.port("VG1", "in")

UNIT = dict(w=0.5, l=20)
RESISTOR = dict(w=0.69, l=100)
NB2 = 55

# V_GS LOOP
# M1's gate has its own port, joined to VX one level up, so that the stability bench can
# break the loop there.
cell.nfet("M1", d="IB", g="VG1", s="VSSA", b="VSSA", w=10, l=2, note="weak inversion at one PTAT unit, about -1.3 mV/K")
cell.nfet("M2", d="VCG", g="IB", s="VX", b="VSSA", w=10, l=1, note="follower, wide so its V_GS leaves headroom")
for k in range(NB2):
    cell.res(f"RB2_{k}", p="VX" if k == 0 else f"NX{k}", m="RBOT" if k == NB2 - 1 else f"NX{k + 1}", b="VSSA", **RESISTOR,
             note="R_B2 unit, the count sets the tilt of I_REF near +530 ppm/K")
cell.nfet("MSW", d="RBOT", g="EN", s="VSSA", b="VSSA", w=4, l=0.5, note="opens R_B2 while idle, 0.2% of R_B2 when on")
cell.mim("CC", top="IB", bottom="VSSA", w=15, l=15, note="dominant pole on M1 drain, 83 deg margin at fast")

# CTAT DIODE
# Each unit is two devices in series, the same unit as the PTAT mirrors.
for k in range(4):
    cell.pfet_lvt(f"MD_{k}A", d="VCG", g="VCG", s=f"MD_{k}S", b="VDDA", **UNIT, note="mirror unit half, same as the PTAT units")
    cell.pfet_lvt(f"MD_{k}B", d=f"MD_{k}S", g="VCG", s="VDDA", b="VDDA", **UNIT, note="mirror unit half")

# START-UP KICK
# While the PTAT start-up window is open, M1's drain is pulled up so that the loop comes
# down onto its point instead of slewing up on one unit of bias current.
cell.pfet("MK1", d="NKE", g="ENB", s="VDDA", b="VDDA", w=0.42, l=0.5, note="no kick while idle")
cell.pfet("MK2", d="IB", g="STARTB", s="NKE", b="VDDA", w=0.42, l=1, note="kick, off once STARTB rises")

# POWER-DOWN
cell.pfet("MPD", d="VCG", g="EN", s="VDDA", b="VDDA", w=0.42, l=1, note="idle, L 1 for leakage at fast 120 C")
cell.nfet("MND", d="IB", g="ENB", s="VSSA", b="VSSA", w=0.42, l=1, note="idle, M2 off")

cell.write()
