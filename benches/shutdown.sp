* Parvane supply current in shutdown, after a normal start
.param lp = 0
.include benches/leaves.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vlp lp_src 0 {lp*vdd}
vin src 0 0.2125

* EN falls at 2 us from the operating point of a normal start.
ven en_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xtop src lp_src en_src out vdd bench_parvane

.save v(out) i(vdd)

* Gear integration, because the trapezoidal rule leaves i(vdd) ringing by
* about 0.2 uA once nothing moves, which would swamp a leakage of nA.
.option method=gear
.tran 10n 30u

.control
run
set wr_singlescale
set wr_vecnames
wrdata shutdown.dat v(out) i(vdd)
.endc
