Loop gain of 1000 with poles at 1 kHz and 1 MHz
V1 in 0 DC 0 AC 1
E1 a 0 in 0 1000
R1 a b 1k
C1 b 0 159.1549n
E2 c 0 b 0 1
R2 c t 1k
C2 t 0 159.1549p
.control
set num_threads=1
ac dec 100 1 1g
let tre = real(v(t))
let tim = imag(v(t))
let are = real(v(t))
let aim = imag(v(t))
set wr_singlescale
set wr_vecnames
wrdata loop.dat tre tim
wrdata gain.dat are aim
.endc
.end
