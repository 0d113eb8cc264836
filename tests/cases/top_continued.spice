* Test case: a top level whose ports run over a continuation line
.subckt parvane VDD VSS INP
+ OUT IREF LP
.ends parvane
