Ladrem ramp capacitor charged from a kit current mirror

.param vdd=1.8

* SUPPLY
vdd VDDA 0 {vdd}

* CHARGING CURRENT
* Four L = 20 um lvt units as in the mirror bank give about 205 nA with a real output
* impedance. The current is measured on its way into the capacitor, so its exact value
* and its finite output impedance do not enter the figure.
iref NB 0 51n
xmd NB NB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo1 NO NB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo2 NO NB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo3 NO NB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo4 NO NB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsense NO RAMP 0

* RESET
* The ramp switch's reset device holds RAMP at 0 V until 2 us.
vrst RST 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xrst RAMP RST 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUT
xdut RAMP 0 ramp_cap

.control
save RAMP vsense#branch
tran 50n 80u
meas tran t_low when v(RAMP)=0.05 rise=1
meas tran t_high when v(RAMP)=0.45 rise=1
meas tran charge integ i(vsense) from=t_low to=t_high
let ramp_pf = 1e12 * charge / 0.4
let iref_na = 1e9 * charge / (t_high - t_low)
echo "ramp_pf = $&ramp_pf"
echo "iref_na = $&iref_na"
.endc
.end
