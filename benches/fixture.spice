* Parvane testbench fixtures

* IREF sink
* A kit NMOS mirror fed by an ideal 10 uA, so the sink has a real knee and
* output resistance. With ramp = 1 the reference stays off until delay and
* then rises to 10 uA within rise. With ramp = 0 it is steady.
.subckt bench_iref IREF VSS ramp=0 delay=0 rise=1u
iref 0 nref pulse({10u*(1-ramp)} 10u {delay} {rise} 1n 1 2)
xmr nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms IREF nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_iref

* ADC sampling switch
* An lvt transmission gate, because a regular one has a dead band around
* 0.85 V at ss_cold. Ron stays under 2 kOhm from 0.35 to 1.35 V.
.subckt bench_switch A B GN GP VDD VSS
xsn A GN B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp A GP B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends bench_switch

* ADC input, tracking
.subckt bench_load OUT VDD VSS
xsw OUT top VDD VSS VDD VSS bench_switch
xcs top bottom sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xsb bottom VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_load

* ADC input, sampling
* Bottom-plate sampling, as in the SAR: EARLY opens the bottom switch a few
* ns before TRACK opens the top one, so the top switch's charge leaves the
* held voltage alone. The held sample is SAMPLE minus BOTTOM. In the hold
* phase RESET returns the capacitor to 0.85 V. Every gate is driven through
* 200 Ohm.
.subckt bench_adc OUT SAMPLE BOTTOM TRACK TRACKB EARLY RESET VDD VSS
rgn TRACK gn 200
rgp TRACKB gp 200
xsw OUT SAMPLE gn gp VDD VSS bench_switch
xcs SAMPLE BOTTOM sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
rge EARLY ge 200
xsb BOTTOM ge VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmid mid VSS 0.85
rgr RESET gr 200
xrt SAMPLE gr mid VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb BOTTOM gr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_adc

* Parvane in its usual surroundings, for decks that hold more than one copy:
* its reference sink, the 1 kOhm resistors of INP, of the LP pin and of the
* EN pin, and the ADC's tracking load on OUT
.subckt bench_parvane SRC LP_SRC EN_SRC OUT VDD ramp=0 delay=0
xref iref 0 bench_iref ramp={ramp} delay={delay} rise=1u
xdut VDD 0 inp OUT iref lp_pin en_pin parvane
rin SRC inp 1k
rlp LP_SRC lp_pin 1k
ren EN_SRC en_pin 1k
xload OUT VDD 0 bench_load
.ends bench_parvane
