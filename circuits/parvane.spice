* Parvane top level
.subckt parvane VDD VSS INP OUT IREF LP

* SPICE names are not case-sensitive, so the mode driver's outputs must not
* be called lp and lpb, or they would join the LP pin.
xmode VDD VSS LP lp_gate lpb_gate parvane_mode
xbias VDD VSS IREF lp_gate lpb_gate vbp vbt vpark parvane_bias
xota VDD VSS INP fb OUT vbp vbt vpark lp_gate lpb_gate parvane_ota
xdiv OUT fb VSS parvane_divider

.ends parvane
