* Parvane bias and core as the open-loop harness places them. The model bench
* puts model/amplifier.spice in their place.
xbias vdd 0 iref lp lpb vbp vbt vpark en parvane_bias
xota vdd 0 inp inn out vbp vbt vpark lp lpb enb parvane_ota
