RC step from 0.1 to 0.6 V with a 1 us time constant
V1 src 0 PWL(0 0.1 1u 0.1 1.001u 0.6)
R1 src out 1k
C1 out 0 1n
.control
set num_threads=1
tran 10n 25u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(src) v(out)
.endc
.end
