* parvane device characterisation at the chosen sizes

.param lp = 0

* KLU gives wrong .noise results, so keep the sparse solver
.options sparse

* sizes (um) and drain currents at full bias
.param pair_w = 75 pair_l = 1 pair_id = 12.5u pair_vsd = 0.3
.param mirror_w = 20 mirror_l = 8 mirror_id = 25u
.param m6_w = 64 m6_l = 1 m6_vds = 0.85
.param unit_w = 40 unit_l = 2 unit_id = 10u
.param switch_a_w = 160 switch_a_nf = 8 switch_b_w = 64 switch_b_nf = 4
.param switch_l = 0.15 switch_v = 0.73 switch_dv = 1m

* M6 takes the load's 48 units less the divider's current at 0.85 V out
* (19.8 kOhm), which stays the same in LP mode.
.param m6_load_id = 480u m6_divider_id = 43u

* Each device sits in its own bias loop. Its drain is held by a voltage
* source, a CCCS compares the drain current with the bias current at node
* *_x, and that node drives the gate through a 1 GH choke, so at DC the loop
* finds the gate voltage for the wanted current. At 100 kHz the choke is open
* and the 1 F capacitor ties the gate to the noise input, so the
* input-referred noise is the drain noise current over gm alone.

* pair finger, pfet_01v8, body on source
vpair_s pair_s 0 {vdd}
vpair_d pair_dsrc 0 {vdd - pair_vsd}
vpair_sense pair_d pair_dsrc 0
xpair pair_d pair_g pair_s pair_s sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
fpair 0 pair_x vpair_sense 1
ipair pair_x 0 {pair_id*(1 - 0.75*lp)}
rpair pair_x 0 1e12 noisy=0
lpair pair_x pair_g 1e9
cpair pair_g pair_in 1
vpair_in pair_in 0 dc 0 ac 1
hpair pair_out 0 vpair_sense 1

* pair half, four fingers of the same size in parallel
vhalf_s half_s 0 {vdd}
vhalf_d half_dsrc 0 {vdd - pair_vsd}
vhalf_sense half_d half_dsrc 0
xhalf1 half_d half_g half_s half_s sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
xhalf2 half_d half_g half_s half_s sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
xhalf3 half_d half_g half_s half_s sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
xhalf4 half_d half_g half_s half_s sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
fhalf 0 half_x vhalf_sense 1
ihalf half_x 0 {4*pair_id*(1 - 0.75*lp)}
rhalf half_x 0 1e12 noisy=0
lhalf half_x half_g 1e9
chalf half_g half_in 1
vhalf_in half_in 0 dc 0 ac 1
hhalf half_out 0 vhalf_sense 1

* mirror finger, nfet_01v8_lvt, diode-connected at DC
* The drain follows the gate's DC level through the filtered copy, so VDS
* equals VGS while the drain stays at AC ground for the noise run.
vmirror_sense mirror_dsrc mirror_d 0
emirror mirror_dsrc 0 mirror_f 0 1
lmirror_f mirror_x mirror_f 1e9
cmirror_f mirror_f 0 1
xmirror mirror_d mirror_g 0 0 sky130_fd_pr__nfet_01v8_lvt w={mirror_w} l={mirror_l}
+ ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
fmirror mirror_x 0 vmirror_sense 1
imirror 0 mirror_x {mirror_id*(1 - 0.75*lp)}
rmirror mirror_x 0 1e12 noisy=0
lmirror mirror_x mirror_g 1e9
cmirror mirror_g mirror_in 1
vmirror_in mirror_in 0 dc 0 ac 1
hmirror mirror_out 0 vmirror_sense 1

* second stage M6, nfet_01v8_lvt
vm6_d m6_dsrc 0 {m6_vds}
vm6_sense m6_dsrc m6_d 0
xm6 m6_d m6_g 0 0 sky130_fd_pr__nfet_01v8_lvt w={m6_w} l={m6_l}
+ ad={m6_w*0.29} as={m6_w*0.29} pd={2*(m6_w+0.29)} ps={2*(m6_w+0.29)}
fm6 m6_x 0 vm6_sense 1
im6 0 m6_x {m6_load_id*(1 - 0.75*lp) - m6_divider_id}
rm6 m6_x 0 1e12 noisy=0
lm6 m6_x m6_g 1e9
cm6 m6_g m6_in 1
vm6_in m6_in 0 dc 0 ac 1
hm6 m6_out 0 vm6_sense 1

* bias unit, pfet_01v8_lvt, diode-connected at DC
vunit_s unit_s 0 {vdd}
vunit_sense unit_d unit_dsrc 0
eunit unit_dsrc 0 unit_f 0 1
lunit_f unit_x unit_f 1e9
cunit_f unit_f 0 1
xunit unit_d unit_g unit_s unit_s sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l}
+ ad={unit_w*0.29} as={unit_w*0.29} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
funit 0 unit_x vunit_sense 1
iunit unit_x 0 {unit_id*(1 - 0.75*lp)}
runit unit_x 0 1e12 noisy=0
lunit unit_x unit_g 1e9
cunit unit_g unit_in 1
vunit_in unit_in 0 dc 0 ac 1
hunit unit_out 0 vunit_sense 1

* Rz_a short and Cb switch, nfet_01v8_lvt, gate at vdd
* Both ends sit at 0.73 V, the highest level at which n1 rests in full mode
* (VGS6 at ss_cold). Fingers and diffusions are those of xsa and xsb.
vswitch_g switch_g 0 {vdd}
vswitch_s switch_s 0 {switch_v - switch_dv/2}
vswitch_a_d switch_a_d 0 {switch_v + switch_dv/2}
xswitch_a switch_a_d switch_g switch_s 0 sky130_fd_pr__nfet_01v8_lvt
+ w={switch_a_w} l={switch_l} nf={switch_a_nf} ad=23.2 as=26.1 pd=180 ps=200
vswitch_b_d switch_b_d 0 {switch_v + switch_dv/2}
xswitch_b switch_b_d switch_g switch_s 0 sky130_fd_pr__nfet_01v8_lvt
+ w={switch_b_w} l={switch_l} nf={switch_b_nf} ad=9.3 as=11.6 pd=75 ps=90

.control
save pair_d pair_g pair_s half_g half_s mirror_d mirror_g m6_g unit_d unit_g unit_s
+ switch_a_d switch_b_d switch_s vswitch_a_d#branch vswitch_b_d#branch
+ @m.xpair.msky130_fd_pr__pfet_01v8[gm] @m.xpair.msky130_fd_pr__pfet_01v8[id]
+ @m.xpair.msky130_fd_pr__pfet_01v8[vth] @m.xpair.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xhalf1.msky130_fd_pr__pfet_01v8[gm] @m.xhalf1.msky130_fd_pr__pfet_01v8[id]
+ @m.xmirror.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xmirror.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xmirror.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmirror.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xm6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xm6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xunit.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xunit.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xunit.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xunit.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op

* operating points
let pair_gm_us = 1e6*@m.xpair.msky130_fd_pr__pfet_01v8[gm]
let pair_gmid = @m.xpair.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xpair.msky130_fd_pr__pfet_01v8[id])
let pair_vth = abs(@m.xpair.msky130_fd_pr__pfet_01v8[vth])
let pair_vgs = v(pair_s) - v(pair_g)
let pair_vdsat = abs(@m.xpair.msky130_fd_pr__pfet_01v8[vdsat])
let half_gm_us = 4e6*@m.xhalf1.msky130_fd_pr__pfet_01v8[gm]
let half_gmid = @m.xhalf1.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xhalf1.msky130_fd_pr__pfet_01v8[id])
let half_vgs = v(half_s) - v(half_g)

let mirror_gm_us = 1e6*@m.xmirror.msky130_fd_pr__nfet_01v8_lvt[gm]
let mirror_gmid = @m.xmirror.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xmirror.msky130_fd_pr__nfet_01v8_lvt[id])
let mirror_vth = abs(@m.xmirror.msky130_fd_pr__nfet_01v8_lvt[vth])
let mirror_vgs = v(mirror_g)
let mirror_vds = v(mirror_d)
let mirror_vdsat = abs(@m.xmirror.msky130_fd_pr__nfet_01v8_lvt[vdsat])

let m6_gm_us = 1e6*@m.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
let m6_gmid = @m.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xm6.msky130_fd_pr__nfet_01v8_lvt[id])
let m6_vth = abs(@m.xm6.msky130_fd_pr__nfet_01v8_lvt[vth])
let m6_vgs = v(m6_g)
let m6_vdsat = abs(@m.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])

let unit_gm_us = 1e6*@m.xunit.msky130_fd_pr__pfet_01v8_lvt[gm]
let unit_gmid = @m.xunit.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xunit.msky130_fd_pr__pfet_01v8_lvt[id])
let unit_vth = abs(@m.xunit.msky130_fd_pr__pfet_01v8_lvt[vth])
let unit_vgs = v(unit_s) - v(unit_g)
let unit_vsd = v(unit_s) - v(unit_d)
let unit_vdsat = abs(@m.xunit.msky130_fd_pr__pfet_01v8_lvt[vdsat])

let vgs_match_mv = 1000*(m6_vgs - mirror_vgs)

let switch_a_ron = (v(switch_a_d) - v(switch_s))/abs(vswitch_a_d#branch)
let switch_b_ron = (v(switch_b_d) - v(switch_s))/abs(vswitch_b_d#branch)

print pair_gm_us pair_gmid pair_vth pair_vgs pair_vdsat half_gm_us half_gmid half_vgs
print mirror_gm_us mirror_gmid mirror_vth mirror_vgs mirror_vds mirror_vdsat
print m6_gm_us m6_gmid m6_vth m6_vgs m6_vdsat vgs_match_mv
print unit_gm_us unit_gmid unit_vth unit_vgs unit_vsd unit_vdsat
print switch_a_ron switch_b_ron

* input-referred noise at 100 kHz
save inoise_spectrum
noise v(pair_out) vpair_in dec 1 100k 100k
let pair_noise_nv = 1e9*inoise_spectrum
print pair_noise_nv

noise v(half_out) vhalf_in dec 1 100k 100k
let half_noise_nv = 1e9*inoise_spectrum
print half_noise_nv

noise v(mirror_out) vmirror_in dec 1 100k 100k
let mirror_noise_nv = 1e9*inoise_spectrum
print mirror_noise_nv

noise v(m6_out) vm6_in dec 1 100k 100k
let m6_noise_nv = 1e9*inoise_spectrum
print m6_noise_nv

noise v(unit_out) vunit_in dec 1 100k 100k
let unit_noise_nv = 1e9*inoise_spectrum
print unit_noise_nv
.endc

.end
