* Parvane input offset, closed loop at 0.85 V out
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
rlp lp_src lp_pin 1k
vin src 0 0.2125
rin src inp 1k
xload out vdd 0 bench_load

.control
op
let vos_mv = 1000*(v(inp) - v(xdut.fb))
print vos_mv
.endc
