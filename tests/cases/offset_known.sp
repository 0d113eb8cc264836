Input offset of a known amplifier
* An ideal gain of 1e6 with 2 mV in series with its non-inverting input,
* closed by a 3:1 divider, so v(inp) - v(inn) is +2 mV to within 1 uV.
.control
set num_threads=1
.endc
vin inp 0 0.2
voff inp x 2m
eamp out 0 x inn 1e6
rt out inn 3k
rb inn 0 1k
.include ../../benches/input_offset.spice
.end
