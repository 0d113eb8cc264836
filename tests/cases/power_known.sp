Supply power of a known load
* 1.8 V across 1.8 kOhm, and 3.6 kOhm more in parallel from 3 us, so the
* mean current from 1 to 5 us is 1 mA + 0.5 mA x 2 us / 4 us = 1.25 mA.
.param vdd = 1.8
.control
set num_threads=1
.endc
vdd vdd 0 {vdd}
r1 vdd 0 1.8k
s1 vdd b on 0 swm
r2 b 0 3.6k
von on 0 pwl(0 0 3u 0 3.001u 1)
.model swm sw vt=0.5 ron=1e-6 roff=1e12
.tran 1n 6u
.include ../../benches/supply_power.spice
.end
