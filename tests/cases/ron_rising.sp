Switch resistance of a part whose resistance is rising with voltage
* R = 1175 + 500 x (v(sw) - 0.35) Ohm, so the largest is 1675 Ohm at 1.35 V.
.control
set num_threads=1
.endc
rpart sw swb r = {1175 + 500*(v(sw) - 0.35)}
.include ../../benches/switch_resistance.spice
.end
