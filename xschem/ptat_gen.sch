v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_gen} 40 -1220 0 0 0.5 0.5 {}
T {Self-biased subthreshold pair at 2:16. I_PTAT = U_T ln 8 / R_B1 with R_B1 of 4 units, about 350 nA a branch at 27 C} 40 -1170 0 0 0.3 0.3 {}
T {MP1A, MP1B, MP2A, MP2B, MN1, MN2 and RB1 are instance arrays. MP1A[k] and MP1B[k] in series
are one mirror unit with MP1S[k] between them, and so are MP2A[k] and MP2B[k]. R_B1 is two
parallel strings of eight units, RB1[0:7] through NR0[1:7] and RB1[8:15] through NR1[1:7],
so that the unit stays the one of R_PTAT and R_B2.} 40 -1120 0 0 0.25 0.25 {layer=8}
T {A mirror unit of two 0.5/20 devices in series runs at a higher inversion level than one
1/20 device of the same gate area, so its current mismatches about 0.6 times as much. Eight
units a branch rather than four double the diode's transconductance on VPG, which carries
every mirror gate, and bring the line's time constant back to about 3 us.} 1100 -1120 0 0 0.25 0.25 {layer=8}
T {STARTB is low while the loop starts and is charged by a weak copy of the mirror current.
The window must stay open until the loop current is near its final value, because the loop
creeps the rest of the way with the line time constant. The copy is a long device and CS
about 100 fF, which closes the window at about three quarters of the final current.} 2160 -1120 0 0 0.25 0.25 {layer=8}
T {POWER-DOWN} 40 -880 0 0 0.3 0.3 {}
T {PTAT LOOP} 640 -880 0 0 0.3 0.3 {}
T {CASCODE BIAS} 1700 -880 0 0 0.3 0.3 {}
T {START-UP} 2640 -880 0 0 0.3 0.3 {}
T {idle, L 1 for leakage
at fast 120 C} 230 -580 0 0 0.25 0.25 {layer=8}
T {idle} 470 -580 0 0 0.25 0.25 {layer=8}
T {idle} 230 250 0 0 0.25 0.25 {layer=8}
T {idle} 470 250 0 0 0.25 0.25 {layer=8}
T {idle, rearms the
start-up window} 710 250 0 0 0.25 0.25 {layer=8}
T {eight units, each of two
0.5/20 halves in series,
L = 40 at 44 nA} 640 -670 0 0 0.25 0.25 {layer=8}
T {cascode, wide
for low V_SG} 640 -460 0 0 0.25 0.25 {layer=8}
T {pair unit, 175 nA, two
fingers halve the drain
junction} 640 -20 0 0 0.25 0.25 {layer=8}
T {eight units as in MP1,
the diode side} 1440 -670 0 0 0.25 0.25 {layer=8}
T {cascode, wide-swing
diode on VPG} 1440 -460 0 0 0.25 0.25 {layer=8}
T {cascode on the 16x drain,
small junction, low V_GS
keeps MN2 saturated} 1440 -220 0 0 0.25 0.25 {layer=8}
T {16x side, same
unit as MN1} 1440 -20 0 0 0.25 0.25 {layer=8}
T {R_B1 unit, shared
with R_PTAT and R_B2} 1560 180 0 0 0.25 0.25 {layer=8}
T {one mirror unit
into the VNC diode} 1940 -670 0 0 0.25 0.25 {layer=8}
T {cascode} 1940 -460 0 0 0.25 0.25 {layer=8}
T {two long devices set
VNC near 0.73 V} 1940 -180 0 0 0.25 0.25 {layer=8}
T {W = 0.42 at L = 20 has a broken
ss model in this kit (singular
matrix), so the diode is 0.5 wide} 1840 60 0 0 0.25 0.25 {layer=8}
T {composite diode of two units,
unit V_SD 0.5 to 0.7 V} 2340 -560 0 0 0.25 0.25 {layer=8}
T {half of an MN1 unit current
for the cascode bias} 2240 50 0 0 0.25 0.25 {layer=8}
T {ends the window
once current flows} 2840 -720 0 0 0.25 0.25 {layer=8}
T {window timing,
about 100 fF} 3000 -120 0 0 0.25 0.25 {layer=8}
T {off-state leaker,
defines STARTB at DC} 2740 110 0 0 0.25 0.25 {layer=8}
T {no injection while idle} 3240 -720 0 0 0.25 0.25 {layer=8}
T {injects into the
pair gate} 3130 -440 0 0 0.25 0.25 {layer=8}
T {lifts VNC, whose own
bias needs VPG} 3430 -440 0 0 0.25 0.25 {layer=8}
N 40 -800 3120 -800 {lab=VDDA}
N 40 400 2900 400 {lab=VSSA}
N 40 -680 180 -680 {lab=EN}
N 220 -800 220 -710 {lab=VDDA}
N 220 -680 250 -680 {lab=VDDA}
N 220 -650 220 -610 {lab=VPG}
N 390 -680 420 -680 {lab=EN}
N 460 -800 460 -710 {lab=VDDA}
N 460 -680 490 -680 {lab=VDDA}
N 460 -650 460 -610 {lab=VPC}
N 40 200 180 200 {lab=ENB}
N 220 130 220 170 {lab=NG}
N 220 200 250 200 {lab=VSSA}
N 220 230 220 400 {lab=VSSA}
N 390 200 420 200 {lab=ENB}
N 460 130 460 170 {lab=VNC}
N 460 200 490 200 {lab=VSSA}
N 460 230 460 400 {lab=VSSA}
N 630 200 660 200 {lab=ENB}
N 700 130 700 170 {lab=STARTB}
N 700 200 730 200 {lab=VSSA}
N 700 230 700 400 {lab=VSSA}
N 880 -800 880 -730 {lab=VDDA}
N 850 -700 880 -700 {lab=VDDA}
N 880 -670 880 -610 {bus=true
lab=MP1S[7:0]}
N 850 -580 880 -580 {lab=VDDA}
N 880 -550 880 -470 {lab=NX1}
N 850 -440 880 -440 {lab=VDDA}
N 920 -440 950 -440 {lab=VPC}
N 880 -410 880 -80 {lab=NG}
N 880 -80 880 -30 {lab=NG}
N 880 -80 1000 -80 {lab=NG}
N 1000 -80 1000 0 {lab=NG}
N 920 0 1000 0 {lab=NG}
N 1000 0 1280 0 {lab=NG}
N 850 0 880 0 {lab=VSSA}
N 880 30 880 400 {lab=VSSA}
N 920 -700 1100 -700 {lab=VPG}
N 1100 -700 1280 -700 {lab=VPG}
N 920 -580 1100 -580 {lab=VPG}
N 1100 -580 1280 -580 {lab=VPG}
N 1100 -700 1100 -580 {lab=VPG}
N 1100 -580 1100 -320 {lab=VPG}
N 1100 -320 1320 -320 {lab=VPG}
N 1320 -800 1320 -730 {lab=VDDA}
N 1320 -700 1350 -700 {lab=VDDA}
N 1320 -670 1320 -610 {bus=true
lab=MP2S[7:0]}
N 1320 -580 1350 -580 {lab=VDDA}
N 1320 -550 1320 -470 {lab=NX2}
N 1250 -440 1280 -440 {lab=VPC}
N 1320 -440 1350 -440 {lab=VDDA}
N 1320 -410 1320 -320 {lab=VPG}
N 1320 -320 1320 -280 {lab=VPG}
N 1320 -280 1320 -230 {lab=VPG}
N 1320 -280 1560 -280 {lab=VPG}
N 1250 -200 1280 -200 {lab=VNC}
N 1320 -200 1350 -200 {lab=VSSA}
N 1320 -170 1320 -30 {lab=ND2}
N 1320 0 1350 0 {lab=VSSA}
N 1320 30 1320 130 {lab=NR}
N 1210 130 1320 130 {lab=NR}
N 1320 130 1430 130 {lab=NR}
N 1200 140 1200 190 {bus=true
lab=NR,NR0[1:7]}
N 1150 220 1180 220 {lab=VSSA}
N 1200 250 1200 300 {bus=true
lab=NR0[1:7],VSSA}
N 1210 310 1210 400 {lab=VSSA}
N 1440 140 1440 190 {bus=true
lab=NR,NR1[1:7]}
N 1390 220 1420 220 {lab=VSSA}
N 1440 250 1440 300 {bus=true
lab=NR1[1:7],VSSA}
N 1430 310 1430 400 {lab=VSSA}
N 1820 -800 1820 -730 {lab=VDDA}
N 1820 -700 1850 -700 {lab=VDDA}
N 1820 -670 1820 -610 {lab=MP3S}
N 1820 -580 1850 -580 {lab=VDDA}
N 1740 -700 1780 -700 {lab=VPG}
N 1740 -580 1780 -580 {lab=VPG}
N 1740 -700 1740 -640 {lab=VPG}
N 1740 -640 1740 -580 {lab=VPG}
N 1710 -640 1740 -640 {lab=VPG}
N 1820 -550 1820 -470 {lab=NX3}
N 1750 -440 1780 -440 {lab=VPC}
N 1820 -440 1850 -440 {lab=VDDA}
N 1820 -410 1820 -300 {lab=VNC}
N 1820 -300 1820 -230 {lab=VNC}
N 1740 -300 1820 -300 {lab=VNC}
N 1740 -300 1740 -200 {lab=VNC}
N 1740 -200 1780 -200 {lab=VNC}
N 1740 -200 1740 -80 {lab=VNC}
N 1740 -80 1780 -80 {lab=VNC}
N 1820 -200 1850 -200 {lab=VSSA}
N 1820 -170 1820 -110 {lab=NB}
N 1820 -80 1850 -80 {lab=VSSA}
N 1820 -50 1820 400 {lab=VSSA}
N 2220 -800 2220 -730 {lab=VDDA}
N 2220 -700 2250 -700 {lab=VDDA}
N 2220 -670 2220 -610 {lab=MPB_1S}
N 2220 -580 2250 -580 {lab=VDDA}
N 2220 -550 2220 -490 {lab=PB}
N 2220 -460 2250 -460 {lab=VDDA}
N 2220 -430 2220 -370 {lab=MPB_0S}
N 2220 -340 2250 -340 {lab=VDDA}
N 2140 -700 2180 -700 {lab=VPC}
N 2140 -580 2180 -580 {lab=VPC}
N 2140 -460 2180 -460 {lab=VPC}
N 2140 -340 2180 -340 {lab=VPC}
N 2140 -700 2140 -580 {lab=VPC}
N 2140 -580 2140 -460 {lab=VPC}
N 2140 -460 2140 -340 {lab=VPC}
N 2140 -340 2140 -250 {lab=VPC}
N 2140 -250 2220 -250 {lab=VPC}
N 2220 -310 2220 -250 {lab=VPC}
N 2220 -250 2220 -150 {lab=VPC}
N 2220 -150 2220 -30 {lab=VPC}
N 2220 -150 2400 -150 {lab=VPC}
N 2150 0 2180 0 {lab=NG}
N 2220 0 2250 0 {lab=VSSA}
N 2220 30 2220 400 {lab=VSSA}
N 2720 -800 2720 -730 {lab=VDDA}
N 2720 -700 2750 -700 {lab=VDDA}
N 2650 -700 2680 -700 {lab=VPG}
N 2720 -670 2720 -540 {lab=STARTB}
N 2720 -540 2720 -300 {lab=STARTB}
N 2720 -300 2720 -200 {lab=STARTB}
N 2720 -200 2720 -30 {lab=STARTB}
N 2720 -540 3080 -540 {lab=STARTB}
N 2720 -300 3500 -300 {lab=STARTB}
N 2720 -200 2900 -200 {lab=STARTB}
N 2900 -200 2900 -130 {lab=STARTB}
N 2900 -70 2900 400 {lab=VSSA}
N 2660 0 2680 0 {lab=VSSA}
N 2660 0 2660 80 {lab=VSSA}
N 2660 80 2720 80 {lab=VSSA}
N 2720 30 2720 80 {lab=VSSA}
N 2720 80 2720 400 {lab=VSSA}
N 2720 0 2750 0 {lab=VSSA}
N 3120 -800 3120 -730 {lab=VDDA}
N 3120 -700 3150 -700 {lab=VDDA}
N 3050 -700 3080 -700 {lab=ENB}
N 3120 -670 3120 -620 {lab=NSE}
N 3120 -620 3120 -570 {lab=NSE}
N 3120 -620 3420 -620 {lab=NSE}
N 3420 -620 3420 -570 {lab=NSE}
N 3120 -540 3150 -540 {lab=VDDA}
N 3120 -510 3120 -480 {lab=NG}
N 3350 -540 3380 -540 {lab=STARTB}
N 3420 -540 3450 -540 {lab=VDDA}
N 3420 -510 3420 -480 {lab=VNC}
C {iopin.sym} 40 -800 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 400 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 -680 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 200 0 0 {name=p4 lab=ENB}
C {opin.sym} 1560 -280 0 0 {name=p5 lab=VPG}
C {opin.sym} 2400 -150 0 0 {name=p6 lab=VPC}
C {opin.sym} 3500 -300 0 0 {name=p7 lab=STARTB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -580 0 1 {name=MP1A[7:0]
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 1 {name=MP1B[7:0]
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -440 0 1 {name=MPC1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -580 0 0 {name=MP2A[7:0]
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=MP2B[7:0]
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -440 0 0 {name=MPC2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 1 {name=MN1[1:0]
W=10
L=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN2[15:0]
W=10
L=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MNC2
W=12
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
C {sky130_fd_pr/res_high_po.sym} 1200 220 0 0 {name=RB1[0:7]
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1440 220 0 0 {name=RB1[8:15]
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -580 0 0 {name=MP3A
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -700 0 0 {name=MP3B
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -440 0 0 {name=MPC3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MNB_0
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MNB_1
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN4
W=6.25
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -340 0 0 {name=MPB_0A
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -460 0 0 {name=MPB_0B
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -580 0 0 {name=MPB_1A
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -700 0 0 {name=MPB_1B
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -700 0 0 {name=MS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -100 0 0 {name=CS
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MS2
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 3100 -700 0 0 {name=MS3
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
C {sky130_fd_pr/pfet_01v8.sym} 3100 -540 0 0 {name=MS4
W=0.42
L=1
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
C {sky130_fd_pr/pfet_01v8.sym} 3400 -540 0 0 {name=MS5
W=0.42
L=1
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=MPD1
W=0.42
L=1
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -680 0 0 {name=MPD2
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MND1
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MND2
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MND3
W=0.42
L=1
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
C {bus_connect_nolab.sym} 1200 140 0 0 {name=r1}
C {bus_connect_nolab.sym} 1200 300 1 0 {name=r2}
C {bus_connect_nolab.sym} 1440 140 0 1 {name=r3}
C {bus_connect_nolab.sym} 1440 300 2 0 {name=r4}
C {lab_pin.sym} 250 -680 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 490 -680 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 850 -700 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 850 -580 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 850 -440 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1350 -700 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1350 -580 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1350 -440 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1850 -700 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1850 -580 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1850 -440 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2250 -700 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2250 -580 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2250 -460 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2250 -340 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2750 -700 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3150 -700 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3150 -540 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3450 -540 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 250 200 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 490 200 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 730 200 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 850 0 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1350 -200 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1350 0 0 1 {name=l25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1150 220 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1390 220 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1850 -200 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1850 -80 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2250 0 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2750 0 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -610 0 1 {name=l32 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 390 -680 0 0 {name=l33 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 -610 0 1 {name=l34 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 220 130 0 1 {name=l35 sig_type=std_logic lab=NG}
C {lab_pin.sym} 390 200 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 460 130 0 1 {name=l37 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 630 200 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 130 0 1 {name=l39 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 950 -440 0 1 {name=l40 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1250 -440 0 0 {name=l41 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1250 -200 0 0 {name=l42 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1710 -640 0 0 {name=l43 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1750 -440 0 0 {name=l44 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2150 0 0 0 {name=l45 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2650 -700 0 0 {name=l46 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 3050 -700 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3120 -480 0 1 {name=l48 sig_type=std_logic lab=NG}
C {lab_pin.sym} 3350 -540 0 0 {name=l49 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 3420 -480 0 1 {name=l50 sig_type=std_logic lab=VNC}
C {lab_wire.sym} 880 -640 0 0 {name=l51 sig_type=std_logic lab=MP1S[7:0]}
C {lab_wire.sym} 880 -510 0 0 {name=l52 sig_type=std_logic lab=NX1}
C {lab_wire.sym} 960 -80 0 0 {name=l53 sig_type=std_logic lab=NG}
C {lab_wire.sym} 1320 -640 0 0 {name=l54 sig_type=std_logic lab=MP2S[7:0]}
C {lab_wire.sym} 1320 -510 0 0 {name=l55 sig_type=std_logic lab=NX2}
C {lab_wire.sym} 1320 -100 0 0 {name=l56 sig_type=std_logic lab=ND2}
C {lab_wire.sym} 1320 80 0 0 {name=l57 sig_type=std_logic lab=NR}
C {lab_wire.sym} 1200 170 0 0 {name=l58 sig_type=std_logic lab=NR,NR0[1:7]}
C {lab_wire.sym} 1200 280 0 0 {name=l59 sig_type=std_logic lab=NR0[1:7],VSSA}
C {lab_wire.sym} 1440 170 0 0 {name=l60 sig_type=std_logic lab=NR,NR1[1:7]}
C {lab_wire.sym} 1440 280 0 0 {name=l61 sig_type=std_logic lab=NR1[1:7],VSSA}
C {lab_wire.sym} 1820 -640 0 0 {name=l62 sig_type=std_logic lab=MP3S}
C {lab_wire.sym} 1820 -510 0 0 {name=l63 sig_type=std_logic lab=NX3}
C {lab_wire.sym} 1800 -300 0 0 {name=l64 sig_type=std_logic lab=VNC}
C {lab_wire.sym} 1820 -140 0 0 {name=l65 sig_type=std_logic lab=NB}
C {lab_wire.sym} 2220 -640 0 0 {name=l66 sig_type=std_logic lab=MPB_1S}
C {lab_wire.sym} 2220 -520 0 0 {name=l67 sig_type=std_logic lab=PB}
C {lab_wire.sym} 2220 -400 0 0 {name=l68 sig_type=std_logic lab=MPB_0S}
C {lab_wire.sym} 3270 -620 0 0 {name=l69 sig_type=std_logic lab=NSE}
