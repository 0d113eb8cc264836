Input offset where the inverting input has another name
* The measure reads v(inn), so this deck must fail.
.control
set num_threads=1
.endc
vin inp 0 0.2
voff inp x 2m
eamp out 0 x fb 1e6
rt out fb 3k
rb fb 0 1k
.include ../../benches/input_offset.spice
.end
