* Parvane top level
.subckt parvane VDD VSS INP OUT IREF LP

xmode VDD VSS LP lp lpb parvane_mode
xbias VDD VSS IREF lp lpb vbp vbt vpark parvane_bias
xota VDD VSS INP fb OUT vbp vbt vpark lp lpb parvane_ota
xdiv OUT fb VSS parvane_divider

.ends parvane
