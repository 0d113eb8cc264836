* Parvane linearity: a coherent full-scale sine sampled by the ADC at 1 MS/s, or 200 kS/s in LP mode
.param lp = 0
.param fin_k = 13
.param per = {1u + 4u*lp}
.param lead = 4
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}

* 0.96 V pp at OUT, fin_k cycles in 256 samples
* fin_k must be odd so that the 256 samples fall on 256 different phases.
vin src 0 sin(0.2125 0.12 {fin_k/(256*per)})

.include benches/sar_clocks.spice

* Reference ADC behind an ideal gain of 4
* It shows what the sampling switch and the simulator alone do to the
* held samples, so the driver's share can be told apart.
eideal ideal 0 src 0 4
xref_adc ideal sample_ideal bottom_ideal track trackb early reset vdd 0 bench_adc

* The first lead periods let the circuit settle, and post.tcl drops them.
.save v(track) v(out) v(sample) v(bottom) v(sample_ideal) v(bottom_ideal)
.tran 1n {(lead+256)*per}

.control
run
set wr_singlescale
set wr_vecnames
let held = v(sample) - v(bottom)
let held_ideal = v(sample_ideal) - v(bottom_ideal)
wrdata linearity.dat v(track) v(out) held held_ideal
.endc
