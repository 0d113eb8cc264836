* Parvane top level
.subckt parvane VDD VSS INP OUT IREF LP EN

* SPICE names are not case-sensitive, so the mode driver's outputs must not
* be called lp, lpb or en, or they would join the pins.
xmode VDD VSS LP lp_gate lpb_gate EN en_gate enb_gate parvane_mode
xbias VDD VSS IREF lp_gate lpb_gate vbp vbt vpark en_gate parvane_bias
xota VDD VSS INP fb OUT vbp vbt vpark lp_gate lpb_gate enb_gate parvane_ota
xdiv OUT fb VSS parvane_divider

.ends parvane
