* parvane res_high_po thermal noise check

* KLU gives wrong .noise results, so keep the sparse solver
.options sparse

* one divider unit, three res_high_po_5p73 segments in series, at the
* divider's current with OUT at 0.85 V
.param res_l = 27.79 res_i = 43u

* An ideal current source drives the resistor, so the only noise at node
* top is the resistor's own open-circuit noise voltage.
ires 0 feed dc {res_i} ac 1
vsense feed top 0
xres1 top mid1 0 sky130_fd_pr__res_high_po_5p73 l={res_l}
xres2 mid1 mid2 0 sky130_fd_pr__res_high_po_5p73 l={res_l}
xres3 mid2 0 0 sky130_fd_pr__res_high_po_5p73 l={res_l}

* simulation temperature as a node voltage
btemp celsius 0 v = temper
rtemp celsius 0 1k noisy=0

.control
save top celsius vsense#branch
op
let res_ohm = v(top)/vsense#branch
let res_kelvin = v(celsius) + 273.15
print res_ohm
set res_ohm = "$&res_ohm"
set res_kelvin = "$&res_kelvin"

save onoise_spectrum
noise v(top) ires dec 1 100k 100k
let res_noise_nv = 1e9*onoise_spectrum
let res_noise_ratio = onoise_spectrum/sqrt(4*boltz*$res_kelvin*$res_ohm)
print res_noise_nv res_noise_ratio
.endc

.end
