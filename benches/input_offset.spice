* Input offset vinp - vinn at the operating point, in mV
.control
op
let vos_mv = 1000*(v(inp) - v(inn))
print vos_mv
.endc
