* Parvane input offset, closed loop at 0.85 V out
.param lp = 0
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref 0 bench_iref
vlp lp_src 0 {lp*vdd}
rlp lp_src lp_pin 1k
vin src 0 0.2125
rin src inp 1k
xload out vdd 0 bench_load

* leaves wired as the top, so that INN has a name here
xmode vdd 0 lp_pin lp lpb parvane_mode
xbias vdd 0 iref lp lpb vbp vpark parvane_bias
xota vdd 0 inp inn out vbp vpark lp lpb parvane_ota
xdiv out inn 0 parvane_divider

.include benches/input_offset.spice
