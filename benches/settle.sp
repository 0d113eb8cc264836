* Parvane step response, 0.6 to 1.1 V at OUT
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
vin src 0 pwl(0 0.15 1u 0.15 1.001u 0.275)
xload out vdd 0 bench_load

.control
tran 0.2n 3u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(src) v(out)
.endc
