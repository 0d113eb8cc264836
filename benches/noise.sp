* Parvane input-referred noise at 100 kHz, source excluded
.param lp = 0
.include benches/harness.spice

vlp lp_src 0 {lp*vdd}
rlp lp_src lp_pin 1k noisy=0
vin src 0 dc 0.2125 ac 1
rin src inp 1k noisy=0
xload out vdd 0 bench_load

.include benches/input_noise.spice
