Parvane amplifier model in an ideal gain-of-4 loop
* Round numbers: a0 of 1000 (2000 in LP mode) and gm1/(2 pi cc) of 10 MHz
* put the first pole at 10 kHz (5 kHz), and p2 sits at 100 MHz. 1 mV of
* offset, 10 nV/rtHz white and 1 uV/rtHz at 1 Hz of flicker noise. islew is
* 2 uA, so a 0.2 V step holds the tanh at its limit and OUT slews at
* islew/cc = 1.2566 V/us. The source and the divider are noiseless.
.control
set num_threads=1
.endc
vdd vdd 0 1.8
vlp lp 0 0
vin src 0 dc 0.2125 ac 1 pwl(0 0.1 1u 0.1 1.001u 0.3)
rin src inp 1k noisy=0
nmod vdd 0 inp inn out lp vdd parvane_amp
.model parvane_amp parvane_amp
+ vos_full=1m a0_full=1000 gm1_full=0.1m cc_full=1.591549p cin_full=0 islew_full=2u
+ p2_full=100meg white_full=10n flicker_full=1u ctail_full=0
+ vos_lp=0 a0_lp=2000 gm1_lp=0.1m cc_lp=1.591549p cin_lp=0 islew_lp=2u
+ p2_lp=100meg white_lp=0 flicker_lp=0 ctail_lp=0
rtop out inn 15k noisy=0
rbot inn 0 5k noisy=0
cload out 0 2p

.control
op
let vid_mv = 1000*(v(inp) - v(inn))
print vid_mv

ac dec 100 1 1g
let a = v(out)/(v(inp) - v(inn))
let mag = abs(a)
let phase = 180/pi*cph(a)
meas ac gain find mag at=1
meas ac unity_hz when mag=1
meas ac phase_deg find phase at=100e6

* KLU gives wrong .noise results, so keep the sparse solver
option sparse
noise v(out) vin dec 1 1k 100k
setplot noise1
let en_1k_nv = 1e9*inoise_spectrum[0]
let en_100k_nv = 1e9*inoise_spectrum[2]
print en_1k_nv en_100k_nv

tran 1n 3u
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(out)

alter vlp dc = 1.8
ac dec 100 1 1g
let a = v(out)/(v(inp) - v(inn))
let mag = abs(a)
meas ac gain_lp find mag at=1
.endc
.end
