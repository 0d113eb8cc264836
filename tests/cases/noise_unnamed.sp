Input-referred noise where the input source has another name
* The analysis refers the noise to a source named vin, so this deck must fail.
.control
set num_threads=1
.endc
vsig src 0 dc 0 ac 1
r1 src a 1k
r2 a 0 1e12 noisy=0
eamp out 0 a 0 4
.include ../../benches/input_noise.spice
.end
