import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from schematic import Schematic

cell = Schematic("comparator")

# PORTS
cell.port("VDDA")
cell.port("VSSA")
cell.port("EN", "in")
cell.port("ENB", "in")
cell.port("IBIAS", "in")
cell.port("VTH", "in")
cell.port("RAMP", "in")
cell.port("CMP", "out")

# BIAS
for index in range(1, 5):
    cell.nfet(f"MNBIAS{index}", d="IBIAS", g="IBIAS", s="VSSA", b="VSSA", w=2, l=8,
              note="diode for IBIAS, four 50 nA units, long L for low CLM")
cell.nfet("MNPBIAS", d="PBIAS", g="IBIAS", s="VSSA", b="VSSA", w=2, l=8,
          note="one unit, 50 nA into the pfet diode")
cell.pfet("MPBIAS", d="PBIAS", g="PBIAS", s="VDDA", b="VDDA", w=1, l=2,
          note="pfet unit diode, small gate area for fast start")
for index in range(1, 19):
    cell.pfet(f"MPTAIL{index}", d="TAIL", g="PBIAS", s="VDDA", b="VDDA", w=1, l=2,
              note="18 units, 900 nA tail")
for index in range(1, 5):
    cell.pfet(f"MPLOAD{index}", d="OUT2", g="PBIAS", s="VDDA", b="VDDA", w=1, l=2,
              note="four units, 200 nA second stage")

# INPUT PAIR AND MIRROR LOAD
# The pair is standard-Vt so that its source sits about 0.9 V above RAMP and both halves stay
# saturated from RAMP = 0 up to the trip at every corner. With pfet_01v8_lvt the RAMP half ran in
# triode at low common mode, which bent the ramp and made the delay follow VTH.
cell.pfet("MPVTH", d="MIRROR", g="VTH", s="TAIL", b="VDDA", w=8, l=2,
          note="saturated down to VTH = 0.12 V, 16 um2 for 2 mV pair offset")
cell.pfet("MPRAMP", d="OUT1", g="RAMP", s="TAIL", b="VDDA", w=8, l=2,
          note="matches MPVTH, small gate area keeps the ramp straight")
cell.nfet("MNMIRROR1", d="MIRROR", g="MIRROR", s="VSSA", b="VSSA", w=4, l=5, fingers=2,
          note="20 um2 for matching")
cell.nfet("MNMIRROR2", d="OUT1", g="MIRROR", s="VSSA", b="VSSA", w=4, l=5, fingers=2,
          note="matches MNMIRROR1")
# OUT1 would otherwise rest on the pair's triode edge, which follows VTH and makes the delay depend on it.
cell.nfet("MNCLAMP", d="OUT1", g="OUT1", s="OUT2", b="VSSA", w=0.42, l=0.3,
          note="holds OUT1 near its trip level before the crossing, off after it")

# SECOND STAGE AND OUTPUT
# MNGAIN must sink more than its load at OUT1 = MIRROR, so that OUT2 can only rise once the pair
# has passed balance. Where it sank less, the clamp let go while the pair still pushed current into
# OUT1, OUT1 rose again and the trip stalled for up to 70 ns at 120 C.
cell.nfet("MNGAIN", d="OUT2", g="OUT1", s="VSSA", b="VSSA", w=2.4, l=0.6,
          note="Vgs at 200 nA is 33 to 70 mV below MIRROR over the corners")
cell.nfet("MNPULL", d="OUT3", g="OUT2", s="VSSA", b="VSSA", w=0.42, l=0.3,
          note="CMOS inverter, no bias line kicked at the trip")
cell.pfet("MPPULL", d="OUT3", g="OUT2", s="VDDA", b="VDDA", w=0.42, l=0.5,
          note="L=0.5 for leakage at fast 120 C")
cell.nfet("MNINV", d="CMP", g="OUT3", s="VSSA", b="VSSA", w=0.42, l=0.15,
          note="minimum, drives the latch input")
cell.pfet("MPINV", d="CMP", g="OUT3", s="VDDA", b="VDDA", w=0.42, l=0.5,
          note="L=0.5 for leakage at fast 120 C")

# POWER-DOWN SWITCHES
cell.nfet("MNOFFBIAS", d="IBIAS", g="ENB", s="VSSA", b="VSSA", w=0.42, l=0.15,
          note="minimum, IBIAS to VSSA when off")
cell.pfet("MPOFFBIAS", d="PBIAS", g="EN", s="VDDA", b="VDDA", w=0.42, l=0.5,
          note="PBIAS to VDDA when off, L=0.5 for leakage")
cell.nfet("MNOFFOUT", d="OUT2", g="ENB", s="VSSA", b="VSSA", w=0.42, l=0.15,
          note="minimum, holds CMP low when off")

# WIRING
cell.wire("CWOUT1", "OUT1", "1f")
cell.wire("CWMIRROR", "MIRROR", "2f")
cell.wire("CWTAIL", "TAIL", "2f")
cell.wire("CWOUT2", "OUT2", "1f")
cell.wire("CWOUT3", "OUT3", "1f")
cell.wire("CWPBIAS", "PBIAS", "3f")
cell.wire("CWIBIAS", "IBIAS", "2f")
cell.wire("CWCMP", "CMP", "2f")

cell.write()
