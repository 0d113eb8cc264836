* Parvane top level
.subckt parvane VDD VSS INP OUT IREF LP

xmode VDD VSS LP lp lpb parvane_mode
xbias VDD VSS IREF lp lpb vbp vpark parvane_bias
xota VDD VSS INP fb OUT vbp vpark lp lpb parvane_ota
xdiv OUT fb VSS parvane_divider

.ends parvane
