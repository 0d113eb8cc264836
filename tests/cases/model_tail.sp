Parvane amplifier model driven in common mode, with and without the tail's term
* Both inputs follow one source, so vid is zero and OUT moves only through
* the tail's term. ctail 2 pF into cc 1.59 pF behind a 1 MHz mirror pole,
* p2 at 1 GHz so that it barely counts. The second instance has ctail at
* zero.
.control
set num_threads=1
.endc
vdd vdd 0 1.8
vin inp 0 dc 0.2125 ac 1
nmod vdd 0 inp inp out lp0 vdd parvane_amp
nref vdd 0 inp inp out0 lp0 vdd parvane_ref
vlp lp0 0 0
.model parvane_amp parvane_amp
+ vos_full=0 a0_full=1000 gm1_full=0.1m cc_full=1.591549p cin_full=0 islew_full=2u
+ p2_full=1g white_full=0 flicker_full=0 ctail_full=2p fmirror_full=1meg
.model parvane_ref parvane_amp
+ vos_full=0 a0_full=1000 gm1_full=0.1m cc_full=1.591549p cin_full=0 islew_full=2u
+ p2_full=1g white_full=0 flicker_full=0 ctail_full=0

.control
ac dec 100 1k 1g
let mag = abs(v(out))
let mag0 = abs(v(out0))
let phase = 180/pi*cph(v(out))
meas ac cm_1meg find mag at=1e6
meas ac cm_100meg find mag at=100e6
meas ac cm_10k find mag at=1e4
meas ac cm_off find mag0 at=1e6
meas ac phase_1meg find phase at=1e6
.endc
.end
