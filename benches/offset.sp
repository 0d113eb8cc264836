* Parvane input offset, closed loop at 0.85 V out
.param lp = 0
.include benches/harness_open.spice

vlp lp_src 0 {lp*vdd}
vin src 0 0.2125
xload out vdd 0 bench_load
vclose inn fb 0

.include benches/input_offset.spice
