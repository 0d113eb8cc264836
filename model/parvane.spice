* Parvane top level with the model in place of the core and its bias
* The mode driver and the divider stay transistors. The deck supplies the
* parvane_amp model card. IREF has no bias to feed, so a resistor to VDD
* keeps the bench's reference sink in its operating range.
.subckt parvane VDD VSS INP OUT IREF LP EN
xmode VDD VSS LP lp_gate lpb_gate EN en_gate enb_gate parvane_mode
namp VDD VSS INP fb OUT lp_gate en_gate parvane_amp
xdiv OUT fb VSS parvane_divider
riref VDD IREF 50k
.ends parvane
