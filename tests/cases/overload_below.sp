Overload recovery, where the output overloaded below the range settles last
V1 src_above 0 PWL(0 0.6 3u 0.6 3.001u 0.3375)
B1 drive_above 0 V = 4 * v(src_above)
R1 drive_above out_above 1k
C1 out_above 0 0.25n
V2 src_below 0 PWL(0 0 3u 0 3.001u 0.0875)
B2 drive_below 0 V = 4 * v(src_below)
R2 drive_below out_below 1k
C2 out_below 0 0.5n
.control
set num_threads=1
tran 2n 12u 2u
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(src_above) v(out_above) v(src_below) v(out_below)
.endc
.end
