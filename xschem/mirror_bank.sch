v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_bank} 40 -1160 0 0 0.5 0.5 {}
T {Cascoded unit copies of I_PTAT (VPG) and I_CTAT (VCG). I_REF = 3 PTAT + 2 CTAT units, I_V = 8 PTAT units into R_PTAT, IBCMP = 5 PTAT units} 40 -1110 0 0 0.3 0.3 {}
T {MVA, MVB, MRA, MRB, MKA, MKB and RP are instance arrays. MVA[k] and MVB[k] in series are one
unit of two 0.5/20 devices, the unit of ptat_gen and ctat_gen, with MVS[k] between them, and so
are MRA[k] and MRB[k] and MKA[k] and MKB[k]. Units 0 to 2 of MR take VPG, units 3 and 4
take VCG, and every unit of MK takes VPG. R_PTAT is RP[0:10] from VPTAT through NR[1:10] to VHALF and RP[11:21] from VHALF
through NR[12:21] to VSSA.} 40 -1070 0 0 0.25 0.25 {layer=8}
T {M1 of ctat_gen takes its bias from IBCT through its logarithm only, and a cascode on MB had
no room at slow and -40 C, where M1's drain sits near 1.15 V.} 1200 -1070 0 0 0.25 0.25 {layer=8}
T {I_V AND R_PTAT} 40 -880 0 0 0.3 0.3 {}
T {I_REF} 900 -880 0 0 0.3 0.3 {}
T {BIASES} 1500 -880 0 0 0.3 0.3 {}
T {I_V, eight PTAT units
of two 0.5/20 halves} 640 -670 0 0 0.25 0.25 {layer=8}
T {cascode, I_V of
eight units} 640 -460 0 0 0.25 0.25 {layer=8}
T {R_PTAT unit, 22 set V_PTAT
near 0.485 V at 120 C} 640 -180 0 0 0.25 0.25 {layer=8}
T {VHALF after unit 11} 640 120 0 0 0.25 0.25 {layer=8}
T {three PTAT and two CTAT units, the
cascode lets IREF swing to 0.5 V on RAMP} 900 -260 0 0 0.25 0.25 {layer=8}
T {one PTAT unit into the
CTAT loop, no cascode} 1500 -260 0 0 0.25 0.25 {layer=8}
T {comparator bias, five PTAT units, so that
it rises with temperature and holds the
comparator's delay and with it the offset d} 1800 -260 0 0 0.25 0.25 {layer=8}
N 40 -800 1920 -800 {lab=VDDA}
N 40 360 520 360 {lab=VSSA}
N 520 -800 520 -730 {lab=VDDA}
N 520 -700 550 -700 {lab=VDDA}
N 520 -670 520 -610 {bus=true
lab=MVS[7:0]}
N 520 -580 550 -580 {lab=VDDA}
N 420 -700 480 -700 {lab=VPG}
N 420 -580 480 -580 {lab=VPG}
N 420 -700 420 -640 {lab=VPG}
N 420 -640 420 -580 {lab=VPG}
N 40 -640 420 -640 {lab=VPG}
N 520 -550 520 -470 {lab=NXV}
N 40 -440 480 -440 {lab=VPC}
N 520 -440 550 -440 {lab=VDDA}
N 520 -410 520 -300 {lab=VPTAT}
N 520 -300 520 -250 {lab=VPTAT}
N 520 -300 760 -300 {lab=VPTAT}
N 530 -240 530 -190 {bus=true
lab=VPTAT,NR[1:10]}
N 480 -160 510 -160 {lab=VSSA}
N 530 -130 530 -80 {bus=true
lab=NR[1:10],VHALF}
N 520 -70 520 0 {lab=VHALF}
N 520 0 520 50 {lab=VHALF}
N 520 0 760 0 {lab=VHALF}
N 530 60 530 110 {bus=true
lab=VHALF,NR[12:21]}
N 480 140 510 140 {lab=VSSA}
N 530 170 530 220 {bus=true
lab=NR[12:21],VSSA}
N 520 230 520 360 {lab=VSSA}
N 1020 -800 1020 -730 {lab=VDDA}
N 1020 -700 1050 -700 {lab=VDDA}
N 1020 -670 1020 -610 {bus=true
lab=MRS[2:0]}
N 1020 -580 1050 -580 {lab=VDDA}
N 920 -700 980 -700 {lab=VPG}
N 920 -580 980 -580 {lab=VPG}
N 920 -700 920 -640 {lab=VPG}
N 920 -640 920 -580 {lab=VPG}
N 890 -640 920 -640 {lab=VPG}
N 1320 -800 1320 -730 {lab=VDDA}
N 1320 -700 1350 -700 {lab=VDDA}
N 1320 -670 1320 -610 {bus=true
lab=MRS[4:3]}
N 1320 -580 1350 -580 {lab=VDDA}
N 1220 -700 1280 -700 {lab=VCG}
N 1220 -580 1280 -580 {lab=VCG}
N 1220 -700 1220 -640 {lab=VCG}
N 1220 -640 1220 -580 {lab=VCG}
N 1150 -640 1220 -640 {lab=VCG}
N 1020 -550 1020 -500 {lab=NXR}
N 1320 -550 1320 -500 {lab=NXR}
N 1020 -500 1180 -500 {lab=NXR}
N 1180 -500 1320 -500 {lab=NXR}
N 1180 -500 1180 -470 {lab=NXR}
N 1110 -440 1140 -440 {lab=VPC}
N 1180 -440 1210 -440 {lab=VDDA}
N 1180 -410 1180 -300 {lab=IREF}
N 1180 -300 1400 -300 {lab=IREF}
N 1620 -800 1620 -730 {lab=VDDA}
N 1620 -700 1650 -700 {lab=VDDA}
N 1620 -670 1620 -610 {lab=MB_0S}
N 1620 -580 1650 -580 {lab=VDDA}
N 1520 -700 1580 -700 {lab=VPG}
N 1520 -580 1580 -580 {lab=VPG}
N 1520 -700 1520 -640 {lab=VPG}
N 1520 -640 1520 -580 {lab=VPG}
N 1490 -640 1520 -640 {lab=VPG}
N 1620 -550 1620 -300 {lab=IBCT}
N 1620 -300 1760 -300 {lab=IBCT}
N 1920 -800 1920 -730 {lab=VDDA}
N 1920 -700 1950 -700 {lab=VDDA}
N 1920 -670 1920 -610 {bus=true
lab=MKS[4:0]}
N 1920 -580 1950 -580 {lab=VDDA}
N 1820 -700 1880 -700 {lab=VPG}
N 1820 -580 1880 -580 {lab=VPG}
N 1820 -700 1820 -640 {lab=VPG}
N 1820 -640 1820 -580 {lab=VPG}
N 1790 -640 1820 -640 {lab=VPG}
N 1920 -550 1920 -500 {lab=NXK}
N 1920 -500 2080 -500 {lab=NXK}
N 2080 -500 2080 -470 {lab=NXK}
N 2010 -440 2040 -440 {lab=VPC}
N 2080 -440 2110 -440 {lab=VDDA}
N 2080 -410 2080 -300 {lab=IBCMP}
N 2080 -300 2300 -300 {lab=IBCMP}
C {iopin.sym} 40 -800 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 360 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 -640 0 0 {name=p3 lab=VPG}
C {ipin.sym} 40 -440 0 0 {name=p4 lab=VPC}
C {ipin.sym} 1150 -640 0 0 {name=p5 lab=VCG}
C {opin.sym} 1400 -300 0 0 {name=p6 lab=IREF}
C {opin.sym} 760 -300 0 0 {name=p7 lab=VPTAT}
C {opin.sym} 760 0 0 0 {name=p8 lab=VHALF}
C {opin.sym} 1760 -300 0 0 {name=p9 lab=IBCT}
C {opin.sym} 2300 -300 0 0 {name=p10 lab=IBCMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -580 0 0 {name=MVA[7:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -700 0 0 {name=MVB[7:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=MVC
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
C {sky130_fd_pr/res_high_po.sym} 530 -160 0 0 {name=RP[0:10]
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 530 140 0 0 {name=RP[11:21]
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -580 0 0 {name=MRA[2:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=MRB[2:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -580 0 0 {name=MRA[4:3]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=MRB[4:3]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -440 0 0 {name=MRC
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -580 0 0 {name=MB_0A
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MB_0B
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -580 0 0 {name=MKA[4:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -700 0 0 {name=MKB[4:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -440 0 0 {name=MKC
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
C {bus_connect_nolab.sym} 530 -240 0 1 {name=r1}
C {bus_connect_nolab.sym} 530 -80 2 0 {name=r2}
C {bus_connect_nolab.sym} 530 60 0 1 {name=r3}
C {bus_connect_nolab.sym} 530 220 2 0 {name=r4}
C {lab_pin.sym} 550 -700 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 550 -580 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 550 -440 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1050 -700 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1050 -580 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1350 -700 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1350 -580 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1210 -440 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1650 -700 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1650 -580 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1950 -700 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1950 -580 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2110 -440 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -160 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 140 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 890 -640 0 0 {name=l18 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1110 -440 0 0 {name=l19 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1490 -640 0 0 {name=l20 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1790 -640 0 0 {name=l21 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2010 -440 0 0 {name=l23 sig_type=std_logic lab=VPC}
C {lab_wire.sym} 520 -640 0 0 {name=l24 sig_type=std_logic lab=MVS[7:0]}
C {lab_wire.sym} 520 -510 0 0 {name=l25 sig_type=std_logic lab=NXV}
C {lab_wire.sym} 530 -210 0 0 {name=l26 sig_type=std_logic lab=VPTAT,NR[1:10]}
C {lab_wire.sym} 530 -100 0 0 {name=l27 sig_type=std_logic lab=NR[1:10],VHALF}
C {lab_wire.sym} 530 90 0 0 {name=l28 sig_type=std_logic lab=VHALF,NR[12:21]}
C {lab_wire.sym} 530 200 0 0 {name=l29 sig_type=std_logic lab=NR[12:21],VSSA}
C {lab_wire.sym} 1020 -640 0 0 {name=l30 sig_type=std_logic lab=MRS[2:0]}
C {lab_wire.sym} 1320 -640 0 0 {name=l31 sig_type=std_logic lab=MRS[4:3]}
C {lab_wire.sym} 1100 -500 0 0 {name=l32 sig_type=std_logic lab=NXR}
C {lab_wire.sym} 1620 -640 0 0 {name=l33 sig_type=std_logic lab=MB_0S}
C {lab_wire.sym} 1920 -640 0 0 {name=l34 sig_type=std_logic lab=MKS[4:0]}
C {lab_wire.sym} 2000 -500 0 0 {name=l36 sig_type=std_logic lab=NXK}
