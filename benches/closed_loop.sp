* Parvane closed-loop response, INP source to OUT
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
vin src 0 dc 0.2125 ac 1
xload out vdd 0 bench_load

.control
ac dec 40 1k 1g
let h = v(out)/v(src)
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata closed.dat hre him
.endc
