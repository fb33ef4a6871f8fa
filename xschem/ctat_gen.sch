v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctat_gen} 40 -1100 0 0 0.5 0.5 {}
T {M2 forces the weak-inversion V_GS of M1 across R_B2. I_CTAT = V_GS1 / R_B2 flows in the VCG diode} 40 -1050 0 0 0.3 0.3 {}
T {M1's gate has its own port VG1, joined to VX one level up, so that the stability bench can
break the loop there. While STARTB is low, MK2 pulls M1's drain up, so the loop comes down
onto its point instead of slewing up on one unit of bias current.} 40 -1010 0 0 0.25 0.25 {layer=8}
T {MDA, MDB and RB2 are instance arrays. MDA[k] and MDB[k] in series are one diode unit with
MDS[k] between them. RB2[0:54] is a string of 55 units from VX through NX[1] to NX[54] to RBOT.} 940 -1010 0 0 0.25 0.25 {layer=8}
T {V_GS LOOP AND START-UP KICK} 40 -880 0 0 0.3 0.3 {}
T {CTAT DIODE} 940 -880 0 0 0.3 0.3 {}
T {no kick while idle} 570 -700 0 0 0.25 0.25 {layer=8}
T {kick, off once
STARTB rises} 570 -580 0 0 0.25 0.25 {layer=8}
T {weak inversion at one PTAT
unit, about -1.3 mV/K} 340 -30 0 0 0.25 0.25 {layer=8}
T {idle, M2 off} 580 -30 0 0 0.25 0.25 {layer=8}
T {pole on M1 drain,
83 deg margin at fast} 760 -30 0 0 0.25 0.25 {layer=8}
T {diode unit of two 0.5/20 halves
in series, same as the PTAT units} 1130 -670 0 0 0.25 0.25 {layer=8}
T {idle, L 1 for leakage
at fast 120 C} 1530 -640 0 0 0.25 0.25 {layer=8}
T {follower, wide so its V_GS
leaves headroom} 1130 -420 0 0 0.25 0.25 {layer=8}
T {R_B2 unit, the count sets the
tilt of I_REF near +530 ppm/K} 1130 -180 0 0 0.25 0.25 {layer=8}
T {opens R_B2 while idle,
0.2% of R_B2 when on} 1130 80 0 0 0.25 0.25 {layer=8}
N 40 -800 1420 -800 {lab=VDDA}
N 40 280 1020 280 {lab=VSSA}
N 40 -680 400 -680 {lab=ENB}
N 440 -800 440 -710 {lab=VDDA}
N 440 -680 470 -680 {lab=VDDA}
N 440 -650 440 -590 {lab=NKE}
N 40 -560 400 -560 {lab=STARTB}
N 440 -560 470 -560 {lab=VDDA}
N 440 -530 440 -400 {lab=IB}
N 40 -400 320 -400 {lab=IB}
N 320 -400 440 -400 {lab=IB}
N 440 -400 560 -400 {lab=IB}
N 560 -400 740 -400 {lab=IB}
N 740 -400 980 -400 {lab=IB}
N 320 -400 320 -130 {lab=IB}
N 40 -100 280 -100 {lab=VG1}
N 320 -100 350 -100 {lab=VSSA}
N 320 -70 320 280 {lab=VSSA}
N 560 -400 560 -130 {lab=IB}
N 490 -100 520 -100 {lab=ENB}
N 560 -100 590 -100 {lab=VSSA}
N 560 -70 560 280 {lab=VSSA}
N 740 -400 740 -130 {lab=IB}
N 740 -70 740 280 {lab=VSSA}
N 1020 -800 1020 -730 {lab=VDDA}
N 1020 -700 1050 -700 {lab=VDDA}
N 1020 -670 1020 -610 {bus=true
lab=MDS[3:0]}
N 1020 -580 1050 -580 {lab=VDDA}
N 940 -700 980 -700 {lab=VCG}
N 940 -580 980 -580 {lab=VCG}
N 940 -700 940 -580 {lab=VCG}
N 940 -580 940 -520 {lab=VCG}
N 940 -520 1020 -520 {lab=VCG}
N 1020 -550 1020 -520 {lab=VCG}
N 1020 -520 1020 -490 {lab=VCG}
N 1020 -490 1020 -430 {lab=VCG}
N 1020 -490 1420 -490 {lab=VCG}
N 1420 -490 1600 -490 {lab=VCG}
N 1420 -800 1420 -650 {lab=VDDA}
N 1420 -620 1450 -620 {lab=VDDA}
N 1420 -590 1420 -490 {lab=VCG}
N 1350 -620 1380 -620 {lab=EN}
N 1020 -400 1050 -400 {lab=VSSA}
N 1020 -370 1020 -300 {lab=VX}
N 1020 -300 1020 -250 {lab=VX}
N 1020 -300 1600 -300 {lab=VX}
N 1030 -240 1030 -190 {bus=true
lab=VX,NX[1:54]}
N 980 -160 1010 -160 {lab=VSSA}
N 1030 -130 1030 -80 {bus=true
lab=NX[1:54],RBOT}
N 1020 -70 1020 70 {lab=RBOT}
N 860 100 980 100 {lab=EN}
N 1020 100 1050 100 {lab=VSSA}
N 1020 130 1020 280 {lab=VSSA}
C {iopin.sym} 40 -800 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 280 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 860 100 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 -680 0 0 {name=p4 lab=ENB}
C {ipin.sym} 40 -400 0 0 {name=p5 lab=IB}
C {opin.sym} 1600 -490 0 0 {name=p6 lab=VCG}
C {ipin.sym} 40 -560 0 0 {name=p7 lab=STARTB}
C {opin.sym} 1600 -300 0 0 {name=p8 lab=VX}
C {ipin.sym} 40 -100 0 0 {name=p9 lab=VG1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1
W=10
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M2
W=10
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
C {sky130_fd_pr/res_high_po.sym} 1030 -160 0 0 {name=RB2[0:54]
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MSW
W=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -100 0 0 {name=CC
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -580 0 0 {name=MDA[3:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=MDB[3:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -680 0 0 {name=MK1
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -560 0 0 {name=MK2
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -620 0 0 {name=MPD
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 0 {name=MND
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
C {bus_connect_nolab.sym} 1030 -240 0 1 {name=r1}
C {bus_connect_nolab.sym} 1030 -80 2 0 {name=r2}
C {lab_pin.sym} 470 -680 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 470 -560 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1050 -700 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1050 -580 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1450 -620 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 350 -100 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 590 -100 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1050 -400 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 980 -160 0 0 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1050 100 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 490 -100 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1350 -620 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_wire.sym} 440 -620 0 0 {name=l13 sig_type=std_logic lab=NKE}
C {lab_wire.sym} 1020 -640 0 0 {name=l14 sig_type=std_logic lab=MDS[3:0]}
C {lab_wire.sym} 1030 -210 0 0 {name=l15 sig_type=std_logic lab=VX,NX[1:54]}
C {lab_wire.sym} 1030 -100 0 0 {name=l16 sig_type=std_logic lab=NX[1:54],RBOT}
C {lab_wire.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=RBOT}
