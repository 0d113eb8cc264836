* Noise at v(out) at 100 kHz, referred to the input source vin, in nV/rtHz
.control
noise v(out) vin lin 1 100k 100k
setplot noise1
let en_nv = 1e9*inoise_spectrum
print en_nv
.endc
