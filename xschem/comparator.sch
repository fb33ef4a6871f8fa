v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} 40 -980 0 0 0.5 0.5 {}
T {CMP rises when RAMP passes VTH. A pfet pair into an nfet mirror, a common-source stage and two inverters. EN low and ENB high switch it off with CMP low} 40 -930 0 0 0.3 0.3 {}
T {The pair, the nfet mirror, MNBIAS, MPTAIL and MPLOAD are instance arrays of unit devices,
as drawn in the layout. xschem expands each into separate units, each with its own mismatch
draw. The cell is drawn, so its wiring comes from the extraction.} 40 -880 0 0 0.25 0.25 {layer=8}
T {The pair is standard-Vt so that its source sits about 0.9 V above RAMP and both halves
stay saturated from RAMP = 0 up to the trip at every corner. With pfet_01v8_lvt the RAMP
half ran in triode at low common mode, which bent the ramp and made the delay follow VTH.} 1040 -880 0 0 0.25 0.25 {layer=8}
T {MNCLAMP holds OUT1 near its trip level, because OUT1 would otherwise rest on the pair's
triode edge, which follows VTH and makes the delay depend on it. MNGAIN must sink more
than its load at OUT1 = MIRROR, so that OUT2 can only rise once the pair has passed balance.
Where it sank less, the clamp let go while the pair still pushed current into OUT1, OUT1
rose again and the trip stalled for up to 70 ns at 120 C.} 1720 -880 0 0 0.25 0.25 {layer=8}
T {BIAS AND POWER-DOWN} 40 -720 0 0 0.3 0.3 {}
T {INPUT PAIR AND MIRROR} 1040 -720 0 0 0.3 0.3 {}
T {SECOND STAGE} 1720 -720 0 0 0.3 0.3 {}
T {OUTPUT} 2440 -720 0 0 0.3 0.3 {}
T {L 0.5 for leakage,
PBIAS to VDDA when off} 490 -630 0 0 0.25 0.25 {layer=8}
T {unit diode, small gate
area for fast start} 790 -630 0 0 0.25 0.25 {layer=8}
T {18 units, 900 nA tail} 1390 -630 0 0 0.25 0.25 {layer=8}
T {4 units, 200 nA
second stage} 1990 -630 0 0 0.25 0.25 {layer=8}
T {L 0.5 for leakage
at fast 120 C} 2510 -630 0 0 0.25 0.25 {layer=8}
T {L 0.5 for leakage
at fast 120 C} 2790 -630 0 0 0.25 0.25 {layer=8}
T {minimum, IBIAS
to VSSA when off} 190 250 0 0 0.25 0.25 {layer=8}
T {diode for IBIAS, 4 units of
50 nA, long L for low CLM} 550 250 0 0 0.25 0.25 {layer=8}
T {one unit, 50 nA
into MPBIAS} 790 250 0 0 0.25 0.25 {layer=8}
T {4 units of 2 by 2 um, saturated down
to VTH = 0.12 V, 16 um2 for 2 mV pair offset} 980 -380 0 0 0.25 0.25 {layer=8}
T {matches MPVTH, small gate
area keeps the ramp straight} 1650 -300 0 0 0.25 0.25 {layer=8}
T {2 units of 2 by 5 um,
20 um2 for matching} 1190 250 0 0 0.25 0.25 {layer=8}
T {matches MNMIRROR1} 1590 250 0 0 0.25 0.25 {layer=8}
T {holds OUT1 near its trip
level until the crossing} 1810 -50 0 0 0.25 0.25 {layer=8}
T {Vgs at 200 nA is 33 to 70 mV
below MIRROR over the corners} 1990 250 0 0 0.25 0.25 {layer=8}
T {minimum, holds
CMP low when off} 2230 250 0 0 0.25 0.25 {layer=8}
T {CMOS, no bias line
kicked at the trip} 2510 250 0 0 0.25 0.25 {layer=8}
T {minimum, drives
the latch input} 2790 250 0 0 0.25 0.25 {layer=8}
N 40 -640 2780 -640 {lab=VDDA}
N 40 360 2900 360 {lab=VSSA}
N 40 -520 440 -520 {lab=EN}
N 480 -640 480 -550 {lab=VDDA}
N 480 -520 510 -520 {lab=VDDA}
N 480 -490 480 -440 {lab=PBIAS}
N 480 -440 720 -440 {lab=PBIAS}
N 720 -520 740 -520 {lab=PBIAS}
N 720 -520 720 -440 {lab=PBIAS}
N 780 -640 780 -550 {lab=VDDA}
N 780 -520 810 -520 {lab=VDDA}
N 780 -490 780 -440 {lab=PBIAS}
N 720 -440 780 -440 {lab=PBIAS}
N 780 -440 780 -400 {lab=PBIAS}
N 780 -400 780 170 {lab=PBIAS}
N 780 -400 880 -400 {lab=PBIAS}
N 880 -400 1320 -400 {lab=PBIAS}
N 1320 -520 1320 -400 {lab=PBIAS}
N 1320 -520 1340 -520 {lab=PBIAS}
N 40 80 180 80 {lab=IBIAS}
N 180 80 340 80 {lab=IBIAS}
N 340 80 480 80 {lab=IBIAS}
N 480 80 540 80 {lab=IBIAS}
N 540 80 700 80 {lab=IBIAS}
N 700 80 700 200 {lab=IBIAS}
N 700 200 740 200 {lab=IBIAS}
N 180 80 180 170 {lab=IBIAS}
N 40 200 140 200 {lab=ENB}
N 180 230 180 360 {lab=VSSA}
N 180 200 210 200 {lab=VSSA}
N 480 80 480 200 {lab=IBIAS}
N 480 200 500 200 {lab=IBIAS}
N 540 80 540 170 {lab=IBIAS}
N 540 230 540 360 {lab=VSSA}
N 540 200 570 200 {lab=VSSA}
N 780 230 780 360 {lab=VSSA}
N 780 200 810 200 {lab=VSSA}
N 1380 -640 1380 -550 {lab=VDDA}
N 1380 -520 1410 -520 {lab=VDDA}
N 1380 -490 1380 -320 {lab=TAIL}
N 1180 -320 1380 -320 {lab=TAIL}
N 1380 -320 1440 -320 {lab=TAIL}
N 1440 -320 1580 -320 {lab=TAIL}
N 1180 -320 1180 -270 {lab=TAIL}
N 1580 -320 1580 -270 {lab=TAIL}
N 1040 -240 1140 -240 {lab=VTH}
N 1180 -240 1210 -240 {lab=VDDA}
N 1580 -240 1610 -240 {lab=VDDA}
N 1040 -120 1520 -120 {lab=RAMP}
N 1520 -240 1520 -120 {lab=RAMP}
N 1520 -240 1540 -240 {lab=RAMP}
N 1180 -210 1180 -40 {lab=MIRROR}
N 1180 -40 1180 120 {lab=MIRROR}
N 1180 120 1180 170 {lab=MIRROR}
N 1180 120 1260 120 {lab=MIRROR}
N 1260 120 1260 200 {lab=MIRROR}
N 1220 200 1260 200 {lab=MIRROR}
N 1260 200 1540 200 {lab=MIRROR}
N 1180 230 1180 360 {lab=VSSA}
N 1150 200 1180 200 {lab=VSSA}
N 1580 230 1580 360 {lab=VSSA}
N 1580 200 1610 200 {lab=VSSA}
N 1580 -210 1580 -100 {lab=OUT1}
N 1580 -100 1580 120 {lab=OUT1}
N 1580 120 1580 170 {lab=OUT1}
N 1580 -100 1660 -100 {lab=OUT1}
N 1660 -100 1720 -100 {lab=OUT1}
N 1720 -100 1720 -50 {lab=OUT1}
N 1660 -100 1660 -20 {lab=OUT1}
N 1660 -20 1680 -20 {lab=OUT1}
N 1720 -20 1750 -20 {lab=VSSA}
N 1720 10 1720 60 {lab=OUT2}
N 1720 60 1980 60 {lab=OUT2}
N 1580 120 1820 120 {lab=OUT1}
N 1820 120 1900 120 {lab=OUT1}
N 1900 120 1900 200 {lab=OUT1}
N 1900 200 1940 200 {lab=OUT1}
N 1980 -640 1980 -550 {lab=VDDA}
N 1980 -520 2010 -520 {lab=VDDA}
N 1910 -520 1940 -520 {lab=PBIAS}
N 1980 -490 1980 -200 {lab=OUT2}
N 1980 -200 1980 60 {lab=OUT2}
N 1980 60 1980 170 {lab=OUT2}
N 1980 230 1980 360 {lab=VSSA}
N 1980 200 2010 200 {lab=VSSA}
N 1980 -200 2220 -200 {lab=OUT2}
N 2220 -200 2320 -200 {lab=OUT2}
N 2320 -200 2440 -200 {lab=OUT2}
N 2220 -200 2220 170 {lab=OUT2}
N 2150 200 2180 200 {lab=ENB}
N 2220 230 2220 360 {lab=VSSA}
N 2220 200 2250 200 {lab=VSSA}
N 2440 -520 2460 -520 {lab=OUT2}
N 2440 -520 2440 -200 {lab=OUT2}
N 2440 -200 2440 200 {lab=OUT2}
N 2440 200 2460 200 {lab=OUT2}
N 2500 -640 2500 -550 {lab=VDDA}
N 2500 -520 2530 -520 {lab=VDDA}
N 2500 230 2500 360 {lab=VSSA}
N 2500 200 2530 200 {lab=VSSA}
N 2500 -490 2500 -100 {lab=OUT3}
N 2500 -100 2500 170 {lab=OUT3}
N 2500 -100 2620 -100 {lab=OUT3}
N 2620 -100 2720 -100 {lab=OUT3}
N 2720 -520 2740 -520 {lab=OUT3}
N 2720 -520 2720 -100 {lab=OUT3}
N 2720 -100 2720 200 {lab=OUT3}
N 2720 200 2740 200 {lab=OUT3}
N 2780 -640 2780 -550 {lab=VDDA}
N 2780 -520 2810 -520 {lab=VDDA}
N 2780 230 2780 360 {lab=VSSA}
N 2780 200 2810 200 {lab=VSSA}
N 2780 -490 2780 -100 {lab=CMP}
N 2780 -100 2780 170 {lab=CMP}
N 2780 -100 2900 -100 {lab=CMP}
N 2900 -100 3040 -100 {lab=CMP}
C {iopin.sym} 40 -640 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 360 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 -520 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 200 0 0 {name=p4 lab=ENB}
C {ipin.sym} 40 80 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} 1040 -240 0 0 {name=p6 lab=VTH}
C {ipin.sym} 1040 -120 0 0 {name=p7 lab=RAMP}
C {opin.sym} 3040 -100 0 0 {name=p8 lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNBIAS[3:0]
W=2
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MNPBIAS
W=2
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -520 0 0 {name=MPBIAS
W=1
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 -520 0 0 {name=MPTAIL[17:0]
W=1
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 -520 0 0 {name=MPLOAD[3:0]
W=1
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -240 0 0 {name=MPVTH[3:0]
W=2
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 -240 0 0 {name=MPRAMP[3:0]
W=2
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 1 {name=MNMIRROR1[1:0]
W=2
L=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MNMIRROR2[1:0]
W=2
L=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -20 0 0 {name=MNCLAMP
W=0.42
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=MNGAIN
W=2.4
L=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 200 0 0 {name=MNPULL
W=0.42
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} 2480 -520 0 0 {name=MPPULL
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 200 0 0 {name=MNINV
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
C {sky130_fd_pr/pfet_01v8.sym} 2760 -520 0 0 {name=MPINV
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
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MNOFFBIAS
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -520 0 0 {name=MPOFFBIAS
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNOFFOUT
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
C {lab_pin.sym} 510 -520 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 810 -520 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1410 -520 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2010 -520 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2530 -520 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2810 -520 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1210 -240 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1610 -240 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 210 200 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 570 200 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 810 200 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1150 200 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1610 200 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1750 -20 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2010 200 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2250 200 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2530 200 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2810 200 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1910 -520 0 0 {name=l24 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2150 200 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 1080 -400 0 0 {name=l26 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 260 80 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {lab_wire.sym} 1300 -320 0 0 {name=l28 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1240 120 0 0 {name=l29 sig_type=std_logic lab=MIRROR}
C {lab_wire.sym} 1640 -100 0 0 {name=l30 sig_type=std_logic lab=OUT1}
C {lab_wire.sym} 1900 60 0 0 {name=l31 sig_type=std_logic lab=OUT2}
C {lab_wire.sym} 2140 -200 0 0 {name=l32 sig_type=std_logic lab=OUT2}
C {lab_wire.sym} 2580 -100 0 0 {name=l33 sig_type=std_logic lab=OUT3}
