Shutdown: 1 uA from the supply once OUT has fallen, 51 uA before
Vdd vdd 0 1.8
R1 vdd 0 1.8meg
I1 vdd 0 PWL(0 50u 2u 50u 2.001u 0)
V2 drive 0 PWL(0 0.85 2u 0.85 2.001u 0)
R2 drive out 100k
C2 out 0 1p
.control
set num_threads=1
tran 10n 30u
set wr_singlescale
set wr_vecnames
wrdata shutdown.dat v(out) i(vdd)
.endc
.end
