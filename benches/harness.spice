* Parvane in its usual surroundings: supply, reference sink, top level, the
* 1 kOhm source resistors of INP and of the LP pin, and EN tied to VDD
* through its own 1 kOhm. Each deck adds its own sources vin (node src) and
* vlp (node lp_src) and its load.
* The source resistors are noiseless, which only the noise bench sees.
.include benches/leaves.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
xref iref 0 bench_iref
xdut vdd 0 inp out iref lp_pin en_pin parvane
rin src inp 1k noisy=0
rlp lp_src lp_pin 1k noisy=0
ren vdd en_pin 1k noisy=0
