* The core that is drawn as one common-centroid block: references, mirrors and ramp switches.
* The CTAT loop is closed one level up, between VX and VG1, so that the stability bench can break
* it on the extracted core.
.subckt ladrem_core VDDA VSSA EN ENB RST RAMP VPTAT VHALF IBCMP VX VG1
xptat VDDA VSSA EN ENB VPG VPC STARTB ptat_gen
xctat VDDA VSSA EN ENB IBCT VCG STARTB VX VG1 ctat_gen
xmirror VDDA VSSA VPG VPC VCG IREF VPTAT VHALF IBCT IBCMP mirror_bank
xswitch VDDA VSSA RST IREF RAMP ramp_switch
.ends
