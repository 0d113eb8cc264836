* Parvane supply power at 0.85 V out
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
rlp lp_src lp_pin 1k
vin src 0 0.2125
rin src inp 1k
xload out vdd 0 bench_load

.tran 5n 5u
.meas tran supply_ua avg par('-1e6*i(vdd)') from=1u to=5u
.meas tran power_mw param='supply_ua*vdd*1e-3'
