* Largest on-resistance of the part between nodes sw and swb over 0.35 to 1.35 V
* 1 mV is held across it while both ends sweep the output range.
vsw sw 0 0.85
esw swm 0 sw 0 1
vswi swb swm -1m
.control
dc vsw 0.35 1.35 0.02
let ron = 1m/i(vswi)
meas dc adc_ron_max max ron
.endc
