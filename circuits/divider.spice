* Parvane feedback divider, gain 4
.subckt parvane_divider OUT FB VSS

* Four equal units keep the ratio free of head resistance, so the tap sees
* 3.67 kOhm. Each unit is two halves in series, drawn in common centroid.
* A half of 9.52 um is 2.19 kOhm of body (230 Ohm/um) plus its own 255 Ohm
* head, so a unit is 4.89 kOhm, as one 20.14 um body was.
xr1a OUT mid1 VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr1b mid1 d1 VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr2a d1 mid2 VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr2b mid2 d2 VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr3a d2 mid3 VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr3b mid3 FB VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr4a FB mid4 VSS sky130_fd_pr__res_high_po_1p41 l=9.52
xr4b mid4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=9.52

.ends parvane_divider
