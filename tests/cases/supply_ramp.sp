Supply ramp over 10 us into an RC-filtered half supply
V1 vdd 0 PWL(0 0 10u 1.8)
B1 half 0 V = v(vdd) / 2
R1 half out 1k
C1 out 0 1n
B2 fast 0 V = v(vdd) / 2
.control
set num_threads=1
tran 10n 30u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(out) v(fast)
.endc
.end
