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
for index in range(1, 10):
    cell.pfet(f"MPTAIL{index}", d="TAIL", g="PBIAS", s="VDDA", b="VDDA", w=1, l=2,
              note="nine units, 450 nA tail")
for index in range(1, 3):
    cell.pfet(f"MPLOAD{index}", d="OUT2", g="PBIAS", s="VDDA", b="VDDA", w=1, l=2,
              note="two units, 100 nA second stage")
cell.pfet("MPPULL", d="OUT3", g="PBIAS", s="VDDA", b="VDDA", w=1, l=2,
          note="one unit, 50 nA pull-up of the ratioed inverter")

# INPUT PAIR AND MIRROR LOAD
# VTH sits on the diode side, so the node that swings at the trip is on the RAMP side.
cell.pfet_lvt("MPVTH", d="MIRROR", g="VTH", s="TAIL", b="VDDA", w=24, l=4.2, fingers=2,
              note="100 um2 for 1.5 mV pair offset, short L keeps Cgs on VTH low")
cell.pfet_lvt("MPRAMP", d="OUT1", g="RAMP", s="TAIL", b="VDDA", w=24, l=4.2, fingers=2,
              note="matches MPVTH, two fingers halve the drain on OUT1")
cell.nfet("MNMIRROR1", d="MIRROR", g="MIRROR", s="VSSA", b="VSSA", w=4, l=5, fingers=2,
          note="20 um2 for matching, low Vgs for pair headroom at 120 C")
cell.nfet("MNMIRROR2", d="OUT1", g="MIRROR", s="VSSA", b="VSSA", w=4, l=5, fingers=2,
          note="matches MNMIRROR1")
# OUT1 would otherwise rest on the pair's triode edge, which follows VTH and makes the delay depend on it.
cell.nfet("MNCLAMP", d="OUT1", g="OUT1", s="OUT2", b="VSSA", w=0.42, l=0.3,
          note="holds OUT1 near its trip level before the crossing, off after it")

# SECOND STAGE AND OUTPUT
# The first output stage is ratioed against one PBIAS unit, so it trips lower on OUT2 than a CMOS
# inverter would and draws its 50 nA only after the trip.
cell.nfet("MNGAIN", d="OUT2", g="OUT1", s="VSSA", b="VSSA", w=0.8, l=1.2,
          note="sinks 100 nA at the mirror voltage at 27 C, L=1.2 tracks it in temperature")
cell.nfet("MNPULL", d="OUT3", g="OUT2", s="VSSA", b="VSSA", w=0.42, l=0.3,
          note="ratioed inverter, trips near 0.5 V on OUT2")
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
cell.pfet("MPOFFOUT", d="OUT3", g="EN", s="VDDA", b="VDDA", w=0.42, l=0.5,
          note="OUT3 high when off, L=0.5 for leakage")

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
