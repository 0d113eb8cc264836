* Parvane model as the open-loop harness places it, for the model bench
namp vdd 0 inp inn out lp en parvane_amp
riref vdd iref 50k
