* Parvane built from its leaves, with the loop open between FB (the divider
* tap) and INN, for decks that probe the loop, with EN tied to VDD through
* 1 kOhm. Each deck closes it and adds its sources vin (node src) and vlp
* (node lp_src) and its load.
.include benches/leaves.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
xref iref 0 bench_iref
xmode vdd 0 lp_pin lp lpb en_pin en enb parvane_mode
.include benches/amplifier.spice
xdiv out fb 0 parvane_divider
rin src inp 1k noisy=0
rlp lp_src lp_pin 1k noisy=0
ren vdd en_pin 1k noisy=0
