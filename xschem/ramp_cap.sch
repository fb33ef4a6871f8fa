v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_cap} 0 -260 0 0 0.5 0.5 {}
T {26 pF ramp capacitor, 26 square MIM units of 1 pF, bottom plate on VSSA} 0 -210 0 0 0.3 0.3 {}
T {C[25:0] is an instance array. xschem expands it into 26
separate units, each with its own mismatch draw.} 0 -170 0 0 0.25 0.25 {layer=8}
T {1 pF unit, 26 of them give 0.40 C per count with the tilt
22.21 um square, 1.000 pF per unit at typical} 380 -40 0 0 0.25 0.25 {layer=8}
N 40 -80 280 -80 {lab=RAMP}
N 280 -80 280 -30 {lab=RAMP}
N 40 80 280 80 {lab=VSSA}
N 280 30 280 80 {lab=VSSA}
C {iopin.sym} 40 -80 0 1 {name=p1 lab=RAMP}
C {iopin.sym} 40 80 0 1 {name=p2 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=C[25:0]
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
