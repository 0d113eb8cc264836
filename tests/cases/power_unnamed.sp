Supply power where the supply source has another name
* The measure needs a source named vdd, so this deck must not give a figure.
.param vdd = 1.8
.control
set num_threads=1
.endc
vsupply a 0 {vdd}
r1 a 0 1.8k
.tran 1n 6u
.include ../../benches/supply_power.spice
.end
