* Noise at v(out) at 100 kHz, referred to the input source vin, in nV/rtHz
* KLU gives wrong .noise results, so keep the sparse solver
.options sparse
.control
noise v(out) vin lin 1 100k 100k
setplot noise1
let en_nv = 1e9*inoise_spectrum
print en_nv
.endc
