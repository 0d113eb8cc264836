Wake-up, where the output at the bottom of the range settles last
V1 en_src 0 PWL(0 0 1u 0 1.001u 1.8)
B1 drive_top 0 V = 0.75 * v(en_src)
R1 drive_top out_top 1k
C1 out_top 0 0.25n
B2 drive_bottom 0 V = 0.35 / 1.8 * v(en_src)
R2 drive_bottom out_bottom 1k
C2 out_bottom 0 0.5n
.control
set num_threads=1
tran 2n 12u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en_src) v(out_top) v(out_bottom)
.endc
.end
