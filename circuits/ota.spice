* Parvane core: two-stage Miller amplifier with switched compensation
.subckt parvane_ota VDD VSS INP INN OUT VBP VBT VPARK LP LPB ENB

* tail M5, 40 fingers of 40/2.5 on a line of its own
* 100 uA in full mode and 25 uA in LP mode. No cascode, because at ss_cold
* and 337.5 mV in the pair leaves M5 only 150 mV. A third of the unit
* density keeps it 50 mV clear of its Vdsat there, and L = 2.5 holds its
* current as the tail follows the input. VBT keeps OUT's coupling into VBP
* off the tail current.
xm5 tail VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1600 l=2.5 nf=40 ad=232 as=244 pd=1680 ps=1764

* input pair, four fingers a side
* W/L 300 a side at L = 1 for gm/Id near 16 and VSG low enough for the tail.
* Each finger is its own instance so the mismatch run draws it apart. The
* n-well sits on the common source.
xm1a d1 INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm1b d1 INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm1c d1 INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm1d d1 INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm2a n1 INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm2b n1 INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm2c n1 INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xm2d n1 INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* mirror load, two fingers a side
* L = 8 because the kit's NMOS flicker current falls with L and not with W.
* lvt for its lower flicker coefficients and a VGS3 about 0.1 V lower, which
* the INN-side pair device needs at 87.5 mV in and the switches need at n1.
xm3a d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3b d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4a n1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4b n1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage M6
* Sized so VGS6 equals VGS3 at 0.85 V out in full mode, which nulls the
* systematic offset. gm6 near 3.5 mS, lvt to match the mirror.
xm6 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* load M7, 48 units at the unit density
* At the unit density M7 keeps its VSD margin over Vdsat at 1.35 V out at
* 85 C and 1.62 V.
xm7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1920 l=2 nf=48 ad=280 as=280 pd=1960 ps=1960

* branch A, always in: Rz_a with Ca (8 x 0.5 pF)
* Rz_a is 550 Ohm in full mode and 1.9 kOhm in LP mode, where gm6 is a
* third and Cb sits on OUT.
xra1 n1 na1 VSS sky130_fd_pr__res_high_po_5p73 l=8.44
xra2 na1 na2 VSS sky130_fd_pr__res_high_po_2p85 l=10.47
xca1 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca2 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca3 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca4 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca5 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca6 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca7 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xca8 na2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Rz_a short, full mode
* NMOS-only lvt because its node sits at n1's level (0.65 to 0.85 V), where
* a regular transmission gate is off at ss_cold. Ron under 55 Ohm.
xsa na1 LPB na2 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=8 ad=23.2 as=26.1 pd=180 ps=200

* branch B, full mode only: Rz_b with Cb (3 x 0.5 pF)
* Rz_b Cb matches Rz_a Ca, so the two branches act as one 5.5 pF Cc with
* 400 Ohm. Its switch sits on the n1 side, under 150 Ohm.
xsb n1 LPB nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=4 ad=9.3 as=11.6 pd=75 ps=90
xrb nb1 nb2 VSS sky130_fd_pr__res_high_po_2p85 l=11.9
xcb1 nb2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcb2 nb2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcb3 nb2 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Cb park, LP mode
* nb1 waits at VPARK, n1's own level, so a mode change moves little charge.
* Ron stays under a tenth of Rz_b plus VPARK's 13 kOhm in LP mode.
xsp nb1 LP VPARK VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shutdown clamp on n1, so M6 is off and OUT falls through the divider
* The smallest NMOS that holds n1, because its junction and its leakage at
* 85 C load the highest-impedance node.
xcl n1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends parvane_ota
