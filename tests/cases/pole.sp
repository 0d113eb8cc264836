Gain of 4 with one pole at 1 MHz
V1 in 0 DC 0 AC 1
E1 amp 0 in 0 4
R1 amp out 1k
C1 out 0 159.1549p
.control
set num_threads=1
ac dec 50 1k 1g
let hre = real(v(out))
let him = imag(v(out))
set wr_singlescale
set wr_vecnames
wrdata closed.dat hre him
wrdata listed.dat frequency hre him
wrdata complex.dat v(out)
unset wr_singlescale
wrdata repeated.dat hre him
.endc
.end
