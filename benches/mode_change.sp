* Parvane mode change: OUT recovery after LP toggles
.param lp = 0
.include benches/harness.spice

* The pin starts in mode lp and toggles to the other one at 2 us.
vlp lp_src 0 pwl(0 {lp*vdd} 2u {lp*vdd} 2.002u {(1-lp)*vdd})
vin src 0 0.2125
xload out vdd 0 bench_load

.tran 1n 12u

.control
run
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(lp_src) v(out)
.endc
