Triangle wave rising for 1 us and falling for 1 us
V1 x 0 PWL(0 0 1u 1 2u 0 3u 1 4u 0 5u 1 6u 0 6.5u 0.5)
R1 x 0 1k
.control
set num_threads=1
tran 10n 6.5u
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(x)
.endc
.end
