Ideal loop broken by Tian's injection, as the loop bench does it
* A gain of 1000 with poles at 1 kHz and 1 MHz drives a 3:1 divider through
* 100 Ohm, and the amplifier's input loads the tap with 10 kOhm. The loaded
* return ratio is 1000 x (1k/4.1k) x (10k/(10k + 1k||3.1k)) = 226.757.
.control
set num_threads=1
.endc
vp inp 0 0
e1 a 0 inp inn 1000
r1 a b 1k
c1 b 0 159.1549n
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 159.1549p
e3 e 0 d 0 1
ro e out 100
rt out fb 3k
rb fb 0 1k
rl inn 0 10k
vinj inn fb dc 0 ac 0
iinj 0 fb dc 0 ac 0
.include ../../benches/tian.spice
.end
