* Parvane loop gain by Tian's injection, and open-loop gain
.param lp = 0
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref 0 bench_iref
vlp lp_src 0 {lp*vdd}
rlp lp_src lp_pin 1k
vin src 0 dc 0.2125 ac 0
rin src inp 1k
xload out vdd 0 bench_load

* leaves wired as the top, broken between FB and INN
xmode vdd 0 lp_pin lp lpb parvane_mode
xbias vdd 0 iref lp lpb vbp vpark parvane_bias
xota vdd 0 inp inn out vbp vpark lp lpb parvane_ota
xdiv out fb 0 parvane_divider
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
