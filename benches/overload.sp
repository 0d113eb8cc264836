* Parvane recovery from an input overload above and below the range
.param lp = 0
.include benches/leaves.spice
.include benches/fixture.spice

* supply and LP pin
vdd vdd 0 {vdd}
vlp lp_src 0 {lp*vdd}

* overload above the range, back to 337.5 mV
* Each overload lasts 10 us. In LP mode at the slow corners a 5 us hold
* already gives the same figure as a 20 us one.
vin_above src_above 0 pwl(0 0.3375 1u 0.3375 1.001u 0.6 11u 0.6 11.001u 0.3375)
xabove src_above lp_src vdd out_above vdd bench_parvane

* overload below the range, back to 87.5 mV
vin_below src_below 0 pwl(0 0.0875 1u 0.0875 1.001u 0 11u 0 11.001u 0.0875)
xbelow src_below lp_src vdd out_below vdd bench_parvane

.save v(src_above) v(out_above) v(src_below) v(out_below)

* The table starts at 10 us, inside the overload, so the return is the only
* edge of the input that post.tcl sees and OUT is timed from it.
.tran 1n 21u 10u

.control
run
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(src_above) v(out_above) v(src_below) v(out_below)
.endc
