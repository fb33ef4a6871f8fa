v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_select} 40 -660 0 0 0.5 0.5 {}
T {VTH follows VHALF while HALF is high and VPTAT while HALF is low, with a 0.7 pF filter} 40 -610 0 0 0.3 0.3 {}
T {At 0.14 to 0.5 V only the nfets conduct. The pfets are kept at the nfet size so their
overlap charge cancels the nfet feedthrough when HALF toggles.} 40 -570 0 0 0.25 0.25 {layer=8}
T {HALF COMPLEMENT} 40 -470 0 0 0.3 0.3 {}
T {TRANSMISSION GATES} 560 -470 0 0 0.3 0.3 {}
T {FILTER} 1140 -470 0 0 0.3 0.3 {}
T {L 0.25 for leakage
at fast 120 C} 290 -320 0 0 0.25 0.25 {layer=8}
T {minimum, drives
two switch gates} 275 -30 0 0 0.25 0.25 {layer=8}
T {matches MN2
overlap charge} 935 35 0 0 0.25 0.25 {layer=8}
T {on resistance far
below 0.4 Mohm} 935 155 0 0 0.25 0.25 {layer=8}
T {matches MN3
overlap charge} 935 335 0 0 0.25 0.25 {layer=8}
T {on resistance far
below 1.5 Mohm} 935 455 0 0 0.25 0.25 {layer=8}
T {0.7 pF noise filter, small
enough for VTH to settle from
R_PTAT within half the SEN
time at slow} 1210 300 0 0 0.25 0.25 {layer=8}
T {route to the
comparator} 1375 280 0 0 0.25 0.25 {layer=8}
N 40 -400 260 -400 {lab=VDDA}
N 40 560 1360 560 {lab=VSSA}
N 40 -160 200 -160 {lab=HALF}
N 200 -240 220 -240 {lab=HALF}
N 200 -240 200 -160 {lab=HALF}
N 200 -160 200 -80 {lab=HALF}
N 200 -80 220 -80 {lab=HALF}
N 260 -400 260 -270 {lab=VDDA}
N 260 -240 290 -240 {lab=VDDA}
N 260 -80 290 -80 {lab=VSSA}
N 260 -50 260 560 {lab=VSSA}
N 260 -210 260 -160 {lab=HALFB}
N 260 -160 260 -110 {lab=HALFB}
N 260 -160 400 -160 {lab=HALFB}
N 560 60 680 60 {lab=VHALF}
N 680 60 920 60 {lab=VHALF}
N 920 30 920 60 {lab=VHALF}
N 920 60 920 90 {lab=VHALF}
N 560 360 680 360 {lab=VPTAT}
N 680 360 920 360 {lab=VPTAT}
N 920 330 920 360 {lab=VPTAT}
N 920 360 920 390 {lab=VPTAT}
N 850 0 880 0 {lab=HALFB}
N 850 120 880 120 {lab=HALF}
N 850 300 880 300 {lab=HALF}
N 850 420 880 420 {lab=HALFB}
N 920 0 950 0 {lab=VDDA}
N 920 120 950 120 {lab=VSSA}
N 920 300 950 300 {lab=VDDA}
N 920 420 950 420 {lab=VSSA}
N 920 -60 920 -30 {lab=VTH}
N 920 -60 1060 -60 {lab=VTH}
N 1060 -60 1060 150 {lab=VTH}
N 1060 150 1060 520 {lab=VTH}
N 920 150 920 210 {lab=VTH}
N 920 210 920 270 {lab=VTH}
N 920 210 1060 210 {lab=VTH}
N 920 450 920 520 {lab=VTH}
N 920 520 1060 520 {lab=VTH}
N 1060 150 1200 150 {lab=VTH}
N 1200 150 1360 150 {lab=VTH}
N 1360 150 1480 150 {lab=VTH}
N 1200 150 1200 200 {lab=VTH}
N 1200 260 1200 560 {lab=VSSA}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 560 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 -160 0 0 {name=p3 lab=HALF}
C {iopin.sym} 560 360 0 1 {name=p4 lab=VPTAT}
C {iopin.sym} 560 60 0 1 {name=p5 lab=VHALF}
C {opin.sym} 1480 150 0 0 {name=p6 lab=VTH}
C {sky130_fd_pr/pfet_01v8.sym} 240 -240 0 0 {name=MP1
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -80 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=MN3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MP3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 230 0 0 {name=C1
model=cap_mim_m3_1
W=18.5
L=18.5
MF=1
spiceprefix=X}
C {lab_pin.sym} 290 -240 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 290 -80 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 950 0 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 950 120 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 950 300 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 950 420 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 850 0 0 0 {name=l8 sig_type=std_logic lab=HALFB}
C {lab_pin.sym} 850 120 0 0 {name=l9 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 850 300 0 0 {name=l10 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 850 420 0 0 {name=l11 sig_type=std_logic lab=HALFB}
C {lab_wire.sym} 340 -160 0 0 {name=l12 sig_type=std_logic lab=HALFB}
