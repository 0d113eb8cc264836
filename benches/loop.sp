* Parvane loop gain by Tian's injection, and open-loop gain
.param lp = 0
.include benches/harness_open.spice

vlp lp_src 0 {lp*vdd}
vin src 0 dc 0.2125 ac 0
xload out vdd 0 bench_load

* probe between FB and INN
vinj inn fb dc 0 ac 0
iinj 0 fb dc 0 ac 0
.include benches/tian.spice

* open-loop gain from the input
.control
alter @vin[acmag] = 1
ac dec 20 1 1g
let a = v(out)/(v(inp) - v(inn))
let are = real(a)
let aim = imag(a)
wrdata gain.dat are aim
.endc
