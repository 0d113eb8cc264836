Loop gain of 1000 with three poles at 1 MHz
V1 in 0 DC 0 AC 1
E1 a 0 in 0 1000
R1 a b 1k
C1 b 0 159.1549p
E2 c 0 b 0 1
R2 c d 1k
C2 d 0 159.1549p
E3 e 0 d 0 1
R3 e t 1k
C3 t 0 159.1549p
.control
set num_threads=1
ac dec 100 1k 1g
let tre = real(v(t))
let tim = imag(v(t))
set wr_singlescale
set wr_vecnames
wrdata loop.dat tre tim
.endc
.end
