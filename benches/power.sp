* Parvane supply power at 0.85 V out
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
vin src 0 0.2125
xload out vdd 0 bench_load

.tran 5n 5u
.include benches/supply_power.spice
