* Loop gain by Tian's injection, written to loop.dat
* The including deck breaks its loop with "vinj inn fb dc 0 ac 0" and feeds
* "iinj 0 fb dc 0 ac 0", where fb is the driving side and inn the driven one.
* The return ratio T comes from one voltage and one current injection.
.control
op

* voltage injection
alter @vinj[acmag] = 1
ac dec 20 1 1g
let tv = -v(fb)/v(inn)
set tian_voltage = $curplot

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let iab = -i(vinj)
let ti = (1 - iab)/iab
let t = ({$tian_voltage}.tv*ti - 1)/({$tian_voltage}.tv + ti + 2)
alter @iinj[acmag] = 0

set wr_singlescale
set wr_vecnames
let tre = real(t)
let tim = imag(t)
wrdata loop.dat tre tim
.endc
