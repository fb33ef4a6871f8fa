v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable_latch} 40 -680 0 0 0.5 0.5 {}
T {Set-dominant NOR latch. SEN sets it, CMP or CLR resets it, RST is SEN or not EN} 40 -630 0 0 0.3 0.3 {}
T {Minimum-length pfets leak about 0.2 uA per um at ff, 120 C and 1.98 V. L = 0.25 um brings that down to tens of pA per um.} 40 -590 0 0 0.25 0.25 {layer=8}
T {RESET GATED BY SEN} 260 -470 0 0 0.3 0.3 {}
T {LATCH} 1160 -470 0 0 0.3 0.3 {}
T {RAMP RESET} 2260 -470 0 0 0.3 0.3 {}
T {ENABLE DRIVERS} 2020 410 0 0 0.3 0.3 {}
T {Both outputs are taken from QB, so they change only after the loop has
flipped. A CMP pulse that ends as soon as EN falls therefore still leaves
the latch reset.} 1380 560 0 0 0.25 0.25 {layer=8}
T {series pair, L 0.25
for leakage} 430 -260 0 0 0.25 0.25 {layer=8}
T {minimum,
speed not critical} 350 60 0 0 0.25 0.25 {layer=8}
T {series pair, L 0.25
for leakage} 910 -260 0 0 0.25 0.25 {layer=8}
T {minimum,
speed not critical} 830 60 0 0 0.25 0.25 {layer=8}
T {series pair, L 0.25
for leakage} 1390 -260 0 0 0.25 0.25 {layer=8}
T {minimum,
speed not critical} 1310 60 0 0 0.25 0.25 {layer=8}
T {series pair, L 0.25
for leakage} 1930 -260 0 0 0.25 0.25 {layer=8}
T {minimum,
speed not critical} 1850 60 0 0 0.25 0.25 {layer=8}
T {series pair, L 0.25
for leakage} 2470 -260 0 0 0.25 0.25 {layer=8}
T {minimum,
speed not critical} 2390 60 0 0 0.25 0.25 {layer=8}
T {drives ramp_switch, about 50 fF} 2930 -370 0 0 0.25 0.25 {layer=8}
T {route to ramp_switch} 3070 40 0 0 0.25 0.25 {layer=8}
T {first stage of the output taper} 2140 520 0 0 0.25 0.25 {layer=8}
T {extra inversion for EN} 2540 520 0 0 0.25 0.25 {layer=8}
T {drives about 0.4 pF of switch gates} 2940 520 0 0 0.25 0.25 {layer=8}
T {route to the
power-down switches} 3080 820 0 0 0.25 0.25 {layer=8}
T {drives about 0.4 pF of switch gates} 2940 1040 0 0 0.25 0.25 {layer=8}
T {route to the
power-down switches} 3080 1340 0 0 0.25 0.25 {layer=8}
N 40 -400 2900 -400 {lab=VDDA}
N 40 260 3040 260 {lab=VSSA}
N 40 -300 220 -300 {lab=CMP}
N 220 -300 280 -300 {lab=CMP}
N 220 -300 220 0 {lab=CMP}
N 220 0 280 0 {lab=CMP}
N 40 -180 260 -180 {lab=CLR}
N 260 -180 280 -180 {lab=CLR}
N 260 -180 260 -60 {lab=CLR}
N 260 -60 460 -60 {lab=CLR}
N 460 -60 460 0 {lab=CLR}
N 460 0 500 0 {lab=CLR}
N 320 -400 320 -330 {lab=VDDA}
N 320 -300 350 -300 {lab=VDDA}
N 320 -270 320 -210 {lab=RESETB_P}
N 320 -180 350 -180 {lab=VDDA}
N 320 -150 320 -90 {lab=RESETB}
N 320 -90 320 -30 {lab=RESETB}
N 320 -90 540 -90 {lab=RESETB}
N 540 -90 540 -30 {lab=RESETB}
N 540 -90 740 -90 {lab=RESETB}
N 320 0 350 0 {lab=VSSA}
N 540 0 570 0 {lab=VSSA}
N 320 30 320 260 {lab=VSSA}
N 540 30 540 260 {lab=VSSA}
N 740 -180 760 -180 {lab=RESETB}
N 740 -180 740 -90 {lab=RESETB}
N 740 -90 740 0 {lab=RESETB}
N 740 0 760 0 {lab=RESETB}
N 730 -300 760 -300 {lab=SEN}
N 950 0 980 0 {lab=SEN}
N 800 -400 800 -330 {lab=VDDA}
N 800 -300 830 -300 {lab=VDDA}
N 800 -270 800 -210 {lab=RESET_P}
N 800 -180 830 -180 {lab=VDDA}
N 800 -150 800 -90 {lab=RESET}
N 800 -90 800 -30 {lab=RESET}
N 800 -90 1020 -90 {lab=RESET}
N 1020 -90 1020 -30 {lab=RESET}
N 1020 -90 1160 -90 {lab=RESET}
N 800 0 830 0 {lab=VSSA}
N 1020 0 1050 0 {lab=VSSA}
N 800 30 800 260 {lab=VSSA}
N 1020 30 1020 260 {lab=VSSA}
N 1160 -300 1240 -300 {lab=RESET}
N 1160 -300 1160 -90 {lab=RESET}
N 1160 -90 1160 0 {lab=RESET}
N 1160 0 1240 0 {lab=RESET}
N 1220 -180 1240 -180 {lab=QB}
N 1430 0 1460 0 {lab=QB}
N 1280 -400 1280 -330 {lab=VDDA}
N 1280 -300 1310 -300 {lab=VDDA}
N 1280 -270 1280 -210 {lab=Q_P}
N 1280 -180 1310 -180 {lab=VDDA}
N 1280 -150 1280 -90 {lab=Q}
N 1280 -90 1280 -30 {lab=Q}
N 1280 -90 1500 -90 {lab=Q}
N 1500 -90 1500 -30 {lab=Q}
N 1500 -90 1760 -90 {lab=Q}
N 1280 0 1310 0 {lab=VSSA}
N 1500 0 1530 0 {lab=VSSA}
N 1280 30 1280 260 {lab=VSSA}
N 1500 30 1500 260 {lab=VSSA}
N 1760 -180 1780 -180 {lab=Q}
N 1760 -180 1760 -90 {lab=Q}
N 1760 -90 1760 0 {lab=Q}
N 1760 0 1780 0 {lab=Q}
N 1750 -300 1780 -300 {lab=SEN}
N 1970 0 2000 0 {lab=SEN}
N 1820 -400 1820 -330 {lab=VDDA}
N 1820 -300 1850 -300 {lab=VDDA}
N 1820 -270 1820 -210 {lab=QB_P}
N 1820 -180 1850 -180 {lab=VDDA}
N 1820 -150 1820 -90 {lab=QB}
N 1820 -90 1820 -30 {lab=QB}
N 1820 -90 2040 -90 {lab=QB}
N 2040 -90 2040 -30 {lab=QB}
N 2040 -90 2300 -90 {lab=QB}
N 1820 0 1850 0 {lab=VSSA}
N 2040 0 2070 0 {lab=VSSA}
N 1820 30 1820 260 {lab=VSSA}
N 2040 30 2040 260 {lab=VSSA}
N 2300 -180 2320 -180 {lab=QB}
N 2300 -180 2300 -90 {lab=QB}
N 2300 -90 2300 0 {lab=QB}
N 2300 0 2320 0 {lab=QB}
N 2290 -300 2320 -300 {lab=SEN}
N 2510 0 2540 0 {lab=SEN}
N 2360 -400 2360 -330 {lab=VDDA}
N 2360 -300 2390 -300 {lab=VDDA}
N 2360 -270 2360 -210 {lab=RUN_P}
N 2360 -180 2390 -180 {lab=VDDA}
N 2360 -150 2360 -90 {lab=RUN}
N 2360 -90 2360 -30 {lab=RUN}
N 2360 -90 2580 -90 {lab=RUN}
N 2580 -90 2580 -30 {lab=RUN}
N 2580 -90 2860 -90 {lab=RUN}
N 2360 0 2390 0 {lab=VSSA}
N 2580 0 2610 0 {lab=VSSA}
N 2360 30 2360 260 {lab=VSSA}
N 2580 30 2580 260 {lab=VSSA}
N 2860 -240 2860 -90 {lab=RUN}
N 2860 -90 2860 0 {lab=RUN}
N 2900 -400 2900 -270 {lab=VDDA}
N 2900 -240 2930 -240 {lab=VDDA}
N 2900 -210 2900 -90 {lab=RST}
N 2900 -90 2900 -30 {lab=RST}
N 2900 -90 3240 -90 {lab=RST}
N 2900 0 2930 0 {lab=VSSA}
N 2900 30 2900 260 {lab=VSSA}
N 2020 500 2920 500 {lab=VDDA}
N 2520 920 3060 920 {lab=VSSA}
N 2040 710 2080 710 {lab=QB}
N 2080 620 2080 710 {lab=QB}
N 2080 710 2080 800 {lab=QB}
N 2120 500 2120 590 {lab=VDDA}
N 2120 620 2150 620 {lab=VDDA}
N 2120 650 2120 710 {lab=QA}
N 2120 710 2120 770 {lab=QA}
N 2120 800 2150 800 {lab=VSSA}
N 2120 830 2120 860 {lab=VSSA}
N 2120 710 2300 710 {lab=QA}
N 2300 710 2480 710 {lab=QA}
N 2300 710 2300 1230 {lab=QA}
N 2300 1230 2880 1230 {lab=QA}
N 2480 620 2480 710 {lab=QA}
N 2480 710 2480 800 {lab=QA}
N 2520 500 2520 590 {lab=VDDA}
N 2520 620 2550 620 {lab=VDDA}
N 2520 650 2520 710 {lab=QC}
N 2520 710 2520 770 {lab=QC}
N 2520 710 2880 710 {lab=QC}
N 2520 800 2550 800 {lab=VSSA}
N 2520 830 2520 920 {lab=VSSA}
N 2880 620 2880 710 {lab=QC}
N 2880 710 2880 800 {lab=QC}
N 2920 500 2920 590 {lab=VDDA}
N 2920 620 2950 620 {lab=VDDA}
N 2920 650 2920 710 {lab=EN}
N 2920 710 2920 770 {lab=EN}
N 2920 710 3240 710 {lab=EN}
N 2920 800 2950 800 {lab=VSSA}
N 2920 830 2920 920 {lab=VSSA}
N 2800 1020 2920 1020 {lab=VDDA}
N 2800 1440 3060 1440 {lab=VSSA}
N 2880 1140 2880 1230 {lab=QA}
N 2880 1230 2880 1320 {lab=QA}
N 2920 1020 2920 1110 {lab=VDDA}
N 2920 1140 2950 1140 {lab=VDDA}
N 2920 1170 2920 1230 {lab=ENB}
N 2920 1230 2920 1290 {lab=ENB}
N 2920 1230 3240 1230 {lab=ENB}
N 2920 1320 2950 1320 {lab=VSSA}
N 2920 1350 2920 1440 {lab=VSSA}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 260 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 100 0 0 {name=p3 lab=SEN}
C {ipin.sym} 40 -300 0 0 {name=p4 lab=CMP}
C {ipin.sym} 40 -180 0 0 {name=p5 lab=CLR}
C {opin.sym} 3240 710 0 0 {name=p6 lab=EN}
C {opin.sym} 3240 1230 0 0 {name=p7 lab=ENB}
C {opin.sym} 3240 -90 0 0 {name=p8 lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP1A
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=MP1B
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1A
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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1B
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=MP2A
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -180 0 0 {name=MP2B
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2A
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
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2B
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MP3A
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -180 0 0 {name=MP3B
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MN3A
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3B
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
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MP4A
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 1260 -180 0 0 {name=MP4B
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN4A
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MN4B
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
C {sky130_fd_pr/pfet_01v8.sym} 2340 -300 0 0 {name=MP5A
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 2340 -180 0 0 {name=MP5B
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MN5A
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MN5B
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
C {sky130_fd_pr/pfet_01v8.sym} 2880 -240 0 0 {name=MP6
W=1.68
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
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MN6
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=MP7
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MN7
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 620 0 0 {name=MP8
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MN8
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 620 0 0 {name=MP9
W=6
L=0.25
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=MN9
W=2
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 1140 0 0 {name=MP10
W=6
L=0.25
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 1320 0 0 {name=MN10
W=2
L=0.15
nf=2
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
C {lab_pin.sym} 350 -300 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 350 -180 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 350 0 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 570 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 830 -300 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 830 -180 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 830 0 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1050 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1310 -300 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1310 -180 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1310 0 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1530 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1850 -300 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1850 -180 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1850 0 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2070 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2390 -300 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2390 -180 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2390 0 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2610 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2930 -240 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2930 0 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2150 620 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2150 800 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2550 620 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2550 800 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2950 620 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2950 800 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2950 1140 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2950 1320 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 730 -300 0 0 {name=l31 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 950 0 0 0 {name=l32 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 1750 -300 0 0 {name=l33 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 1970 0 0 0 {name=l34 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 2290 -300 0 0 {name=l35 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 2510 0 0 0 {name=l36 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 1220 -180 0 0 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1430 0 0 0 {name=l38 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2040 710 0 0 {name=l39 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2020 500 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2520 920 0 0 {name=l41 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 860 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2800 1020 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2800 1440 0 0 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 320 -240 0 0 {name=l45 sig_type=std_logic lab=RESETB_P}
C {lab_wire.sym} 800 -240 0 0 {name=l46 sig_type=std_logic lab=RESET_P}
C {lab_wire.sym} 1280 -240 0 0 {name=l47 sig_type=std_logic lab=Q_P}
C {lab_wire.sym} 1820 -240 0 0 {name=l48 sig_type=std_logic lab=QB_P}
C {lab_wire.sym} 2360 -240 0 0 {name=l49 sig_type=std_logic lab=RUN_P}
C {lab_wire.sym} 660 -90 0 0 {name=l50 sig_type=std_logic lab=RESETB}
C {lab_wire.sym} 1100 -90 0 0 {name=l51 sig_type=std_logic lab=RESET}
C {lab_wire.sym} 1710 -90 0 0 {name=l52 sig_type=std_logic lab=Q}
C {lab_wire.sym} 2250 -90 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_wire.sym} 2760 -90 0 0 {name=l54 sig_type=std_logic lab=RUN}
C {lab_wire.sym} 2220 710 0 0 {name=l55 sig_type=std_logic lab=QA}
C {lab_wire.sym} 2700 710 0 0 {name=l56 sig_type=std_logic lab=QC}
