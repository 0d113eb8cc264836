Tian's injection with the probe turned round, which must not pass as a loop
* The same ideal loop as tian_loop, with vinj's terminals swapped, so the
* voltage run sees the inverse ratio and the formula gives no return ratio.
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
vinj fb inn dc 0 ac 0
iinj 0 fb dc 0 ac 0
.include ../../benches/tian.spice
.end
