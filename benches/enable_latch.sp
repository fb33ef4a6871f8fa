Ladrem enable latch, delay from CMP to EN and a CMP pulse while SEN is high

.param vdd=1.8
.csparam half_vdd={vdd/2}

* SUPPLIES
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* CONTROLLER OUTPUTS THROUGH KIT BUFFERS
* CLR clears the latch first, SEN is high from 1 to 3 us.
vsen sen_in 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
vclr clr_in 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xbsen sen_in 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
xbclr clr_in 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

* CMP
* The comparator's output inverter, driven with 1 ns edges. A 200 ns pulse at 2 us falls
* while SEN is high and must leave the latch set. The crossing comes at 5 us.
vout3 OUT3 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.2u 0 2.201u {vdd} 5u {vdd} 5.001u 0)
xmninv CMP OUT3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpinv CMP OUT3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUT
xdut VDDA 0 SEN CMP CLR EN ENB RST enable_latch

* LOADS
* The gates that EN, ENB and RST drive in the core and the comparator, and the controller's
* buffer on EN
xen1 0 EN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen2 VDDA EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3 VDDA EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4 VDDA EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen5 VDDA EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xben EN 0 0 VDRV VDRV en_out sky130_fd_sc_hd__buf_2
xenb1 0 ENB 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb2 0 ENB 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb3 0 ENB 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb4 0 ENB 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb5 0 ENB 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb6 0 ENB 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb7 VDDA ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb8 VDDA ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst1 VDDA RST VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst2 0 RST 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst3 0 RST 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst4 0 RST 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save CMP EN SEN
tran 1n 7u
meas tran t_cmp when v(CMP)=$&half_vdd rise=2
meas tran t_en when v(EN)=$&half_vdd fall=1 td=1.5u
let delay_ns = 1e9 * (t_en - t_cmp)
echo "delay_ns = $&delay_ns"
.endc
.end
