* Parvane start-up from a 1 us supply ramp, reference on time and 2 us late
.param lp = 0
.include benches/leaves.spice
.include benches/fixture.spice

* supply and LP pin
vdd vdd 0 pwl(0 0 1u {vdd})
vlp lp_src 0 pwl(0 0 1u {lp*vdd})
vin src 0 0.2125

* one copy with its reference rising with the supply, one 2 us late
xtop src lp_src vdd out vdd bench_parvane ramp=1 delay=0
xtop_late src lp_src vdd out_late vdd bench_parvane ramp=1 delay=2u

.tran 2n 20u

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(out) v(out_late)
.endc
