v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_switch} 40 -560 0 0 0.5 0.5 {}
T {While RST is high IREF is dumped to VSSA and RAMP is shorted. When RST falls IREF is steered onto RAMP} 40 -510 0 0 0.3 0.3 {}
T {The three switches are the same device. The channel charge that the steering switch takes
from RAMP when it closes balances the half channels that reset and dump leave behind. At
fast 120 C the off current is mostly junction leakage, so a longer L buys little and only
adds charge to cancel.} 40 -470 0 0 0.25 0.25 {layer=8}
T {weak pull-up, steering closes
after reset opens} 360 -330 0 0 0.25 0.25 {layer=8}
T {fast pull-down, steering
opens first at reset} 360 -180 0 0 0.25 0.25 {layer=8}
T {steering, same as reset
to cancel its charge} 700 -40 0 0 0.25 0.25 {layer=8}
T {dump, same as reset} 60 220 0 0 0.25 0.25 {layer=8}
T {reset, L 1 keeps
channel charge small} 880 170 0 0 0.25 0.25 {layer=8}
N 40 -380 240 -380 {lab=VDDA}
N 240 -380 240 -310 {lab=VDDA}
N 240 -280 270 -280 {lab=VDDA}
N 40 -220 200 -220 {lab=RST}
N 200 -280 200 -220 {lab=RST}
N 200 -220 200 -160 {lab=RST}
N 240 -250 240 -220 {lab=RSTB}
N 240 -220 240 -190 {lab=RSTB}
N 240 -220 660 -220 {lab=RSTB}
N 660 -220 660 0 {lab=RSTB}
N 600 0 660 0 {lab=RSTB}
N 240 -160 270 -160 {lab=VSSA}
N 240 -130 240 -100 {lab=VSSA}
N 40 -60 300 -60 {lab=IREF}
N 300 -60 560 -60 {lab=IREF}
N 560 -60 560 -30 {lab=IREF}
N 300 -60 300 160 {lab=IREF}
N 530 0 560 0 {lab=VSSA}
N 560 30 560 100 {lab=RAMP}
N 560 100 760 100 {lab=RAMP}
N 760 100 940 100 {lab=RAMP}
N 760 100 760 160 {lab=RAMP}
N 270 190 300 190 {lab=VSSA}
N 760 190 790 190 {lab=VSSA}
N 340 190 720 190 {lab=RST}
N 40 300 300 300 {lab=VSSA}
N 300 300 760 300 {lab=VSSA}
N 300 220 300 300 {lab=VSSA}
N 760 220 760 300 {lab=VSSA}
C {iopin.sym} 40 -380 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 300 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 -220 0 0 {name=p3 lab=RST}
C {iopin.sym} 40 -60 0 1 {name=p4 lab=IREF}
C {iopin.sym} 940 100 0 0 {name=p5 lab=RAMP}
C {sky130_fd_pr/pfet_01v8.sym} 220 -280 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 220 -160 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 740 190 0 0 {name=MN2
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
C {sky130_fd_pr/nfet_01v8.sym} 320 190 0 1 {name=MN3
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
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 1 {name=MN4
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
C {lab_pin.sym} 270 -280 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 -160 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 240 -100 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 530 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 270 190 0 0 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 790 190 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 480 -220 0 0 {name=l7 sig_type=std_logic lab=RSTB}
C {lab_wire.sym} 480 190 0 0 {name=l8 sig_type=std_logic lab=RST}
