* Parvane wake-up from shutdown at both ends of the input range
.param lp = 0
.include benches/leaves.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vlp lp_src 0 {lp*vdd}

* EN rises at 1 us with a 1 ns edge. The operating point before it is that
* of a shutdown long enough for every node to reach its leakage level.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

vin_top src_top 0 0.3375
xtop src_top lp_src en_src out_top vdd bench_parvane
vin_bottom src_bottom 0 0.0875
xbottom src_bottom lp_src en_src out_bottom vdd bench_parvane

.save v(en_src) v(out_top) v(out_bottom)
.tran 2n 14u

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en_src) v(out_top) v(out_bottom)
.endc
