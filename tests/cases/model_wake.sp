Parvane amplifier model waking up and shutting down on EN
* EN rises at 1 us with a 1 ns edge into two copies whose OUT is held at
* 0.4 V, with INP and INN at 0 V and no offset, so the output current is
* (0.9 - 0.4) V / 1 kOhm times the lagged weight. tau is 1 us in full mode
* and 2 us in LP mode, so the current reaches 63.2% of its 0.5 mA exactly
* 1 us and 2 us after the edge. A third copy, whose OUT is held too, has EN
* fall at 1 us with tau_off at 0.1 us, so its current falls to 36.8% 0.1 us
* after that edge. A fourth, in a gain-of-4 loop at 0.85 V out with the
* default time constants, has EN fall at 1 us as well.
.control
set num_threads=1
.endc
vdd vdd 0 1.8
ven en 0 pwl(0 0 1u 0 1.001u 1.8)
vzero zero 0 0

* output current in each mode
vfull out_full 0 0.4
nfull vdd 0 zero zero out_full 0 en parvane_amp
vlp out_lp 0 0.4
nlp vdd 0 zero zero out_lp vdd en parvane_amp
.model parvane_amp parvane_amp rout=1k
+ vos_full=0 cin_full=0 white_full=0 flicker_full=0 tau_full=1u
+ vos_lp=0 cin_lp=0 white_lp=0 flicker_lp=0 tau_lp=2u

* output current falling
vdis dis 0 pwl(0 1.8 1u 1.8 1.001u 0)
voff out_off 0 0.4
noff vdd 0 zero zero out_off 0 dis parvane_off
.model parvane_off parvane_amp rout=1k
+ vos_full=0 cin_full=0 white_full=0 flicker_full=0 tau_off=0.1u

* shutdown in a gain-of-4 loop
vin src 0 0.2125
rin src inp 1k noisy=0
nloop vdd 0 inp inn out 0 dis parvane_amp_loop
.model parvane_amp_loop parvane_amp
rtop out inn 15k noisy=0
rbot inn 0 5k noisy=0
cload out 0 2p

.control
tran 5n 8u 0 5n
let weight_full = i(vfull)/0.5m
let weight_lp = i(vlp)/0.5m
meas tran weight_off find weight_full at=0.9u
meas tran rise_full when weight_full=0.63212 rise=1
meas tran rise_lp when weight_lp=0.63212 rise=1
let weight_falling = i(voff)/0.5m
meas tran fall_off when weight_falling=0.36788 fall=1
meas tran out_on find v(out) at=0.9u
meas tran out_off find v(out) at=2u
.endc
.end
