* Parvane in its usual surroundings: supply, reference sink and top level.
* Each deck adds its own input, LP drive and load.
.include circuits/parvane.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
xref iref 0 bench_iref
xdut vdd 0 inp out iref lp_pin parvane
