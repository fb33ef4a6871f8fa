* The core that is drawn as one common-centroid block: references, mirrors and ramp switches.
.subckt ladrem_core VDDA VSSA EN ENB RST RAMP VPTAT VHALF IBCMP
xptat VDDA VSSA EN ENB VPG VPC STARTB ptat_gen
xctat VDDA VSSA EN ENB IBCT VCG STARTB VGS VGS ctat_gen
xmirror VDDA VSSA VPG VPC VCG IREF VPTAT VHALF IBCT IBCMP mirror_bank
xswitch VDDA VSSA RST IREF RAMP ramp_switch
.ends
