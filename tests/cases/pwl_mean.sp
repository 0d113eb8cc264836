Piecewise-linear wave with a mean of 0.625 V over 4 us
V1 x 0 PWL(0 0 1u 1 3u 1 4u -1)
R1 x 0 1k
.control
set num_threads=1
tran 10n 4u
set wr_singlescale
set wr_vecnames
wrdata mean.dat v(x)
.endc
.end
