RC step from 1.1 to 0.6 V with a 0.5 us time constant
V1 lp_src 0 PWL(0 1.1 2u 1.1 2.001u 0.6)
R1 lp_src out 1k
C1 out 0 500p
.control
set num_threads=1
tran 5n 15u
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(lp_src) v(out)
.endc
.end
