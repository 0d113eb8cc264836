* Parvane bias distribution
.subckt parvane_bias VDD VSS IREF LP LPB VBP VBT VPARK EN

* reference switch
* NMOS, because at ss_cold the pin sits near 0.86 V, below a PMOS threshold.
* The root's gates sit on its inner side, so its drop costs only the pin's
* compliance. W/L 20 keeps that drop near 20 mV at ss_cold.
xen ref EN IREF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* root units, gate at the switch
* Unit: lvt W/L 20 at 10 uA keeps VSG near 0.75 V at ss_cold, so the pin
* stays above 0.8 V. Units 1 to 3 join the root only in LP mode. At L = 2
* they left LP currents at 27.5% of full mode's, because the lines' mirrors
* run at a quarter of their current. At L = 1.8 they are 11% stronger, and
* LP mode carries 24.9 to 25.5% from ss_cold to ff_cold and 26.7% at ff_hot.
xr0 r0 ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1 r1 ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1.8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr2 r2 ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1.8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr3 r3 ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1.8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* root cascodes
* They hold each root drain near its Vdsat, close to the tail's VSD, so the
* mirror ratio holds at the top of the input range.
xc0 ref VBPC r0 r0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc1 ref g1 r1 r1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2 ref g2 r2 r2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc3 ref g3 r3 r3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* unit selection
* A switched unit's cascode gate goes to VBPC in LP mode and to VDD otherwise,
* which turns the whole unit off.
xs1n g1 LP VBPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p g1 LPB VBPC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1o g1 LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n g2 LP VBPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p g2 LPB VBPC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2o g2 LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n g3 LP VBPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p g3 LPB VBPC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3o g3 LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference filter
* The units below hang on VBR, not on the root, behind about 10 kOhm, which
* filters the reference above 500 kHz. The caps tie VBR to VDD, so that it
* rides on the supply.
xrf ref VBR VSS sky130_fd_pr__res_high_po_1p41 l=42.7
xcf1 VBR VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcf2 VBR VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica branch, one unit of current
* Left without a cascode so the bias has no zero-current state.
xb1 VPARK VBR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* VPARK, n1's replica
* W/L 1.3 at one unit is M6's current density in full mode.
xnp VPARK VPARK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* cascode gate
* A quarter-width lvt diode at one unit sits about one Vov below the root's
* gate, which leaves the root drains that much VSD.
xnm1 VBPC VPARK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xbc VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* line currents
* A root unit with a cascode like the root's gives exactly the root's
* current. The long NMOS mirror gives VBT 2.85 times that, which keeps the
* tail near the 105 uA it had on VBP at tt, and VBP four times, so that
* VBP keeps pace with VBT (see below). L = 4 because both lines sit 0.3 to
* 0.8 V above the diode.
xb2 t0 VBR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xct nt VBPC t0 t0 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr nt nt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt VBT nt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=4 ad=3.3 as=3.3 pd=23.38 ps=23.38
xnl VBP nt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail line VBT
* Twelve fingers of M5's own size at M5's 2.5 uA a finger. The 30 uA brings
* VBT and its 15 pF of gate up within the late-reference start-up.
xdt VBT VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=2.5 nf=12 ad=69.6 as=81.2 pd=492 ps=574

* load line VBP
* Four units at M7's density of 10 uA a unit. M7's drains couple OUT into
* VBP, and this diode takes it, because the mirror above feeds VBP one way
* only and keeps it off VBR and VBT. VBP carries M7's 33 pF of gate, and
* four units at the same density halve its time constant against two, so
* VBP settles about as fast as VBT and M5 and M7 move together when LP
* toggles.
xdl VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=4 ad=34.8 as=40.6 pd=241.2 ps=282

* shutdown pull-ups, on while EN is low
* With the switch open, ref, VBT and VBP go to VDD, so every unit, the tail
* and the load are off. VBR follows ref through the filter.
xur ref EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xut VBT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xul VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends parvane_bias
