* Parvane feedback divider, gain 4
.subckt parvane_divider OUT FB VSS

* Every segment is the same 5.73 by 27.79 um res_high_po body, 1.59 kOhm of
* body and 59 Ohm of head, so the 3R:R ratio holds at every corner. A unit
* is three segments in series, 4.95 kOhm, and the tap sees 3.71 kOhm.
*
* On the kit's mismatch cards a segment has 0.163% sigma on its body and
* 2.6% on its head, 0.183% in all. The gain is three times as sensitive to
* R4 as to each unit above it, so R4 is two strings of six in parallel, at
* four times a top unit's area: sigma(gain) = 3 x 0.183% x sqrt(1/9 + 1/12)
* = 0.0024.

* R1 to R3 above the tap
xr1a OUT r1a VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr1b r1a r1b VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr1c r1b d1 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr2a d1 r2a VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr2b r2a r2b VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr2c r2b d2 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr3a d2 r3a VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr3b r3a r3b VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr3c r3b FB VSS sky130_fd_pr__res_high_po_5p73 l=27.79

* R4, string d on the array's left
xr4d1 FB r4d1 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4d2 r4d1 r4d2 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4d3 r4d2 r4d3 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4d4 r4d3 r4d4 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4d5 r4d4 r4d5 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4d6 r4d5 VSS VSS sky130_fd_pr__res_high_po_5p73 l=27.79

* R4, string e on the array's right
xr4e1 FB r4e1 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4e2 r4e1 r4e2 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4e3 r4e2 r4e3 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4e4 r4e3 r4e4 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4e5 r4e4 r4e5 VSS sky130_fd_pr__res_high_po_5p73 l=27.79
xr4e6 r4e5 VSS VSS sky130_fd_pr__res_high_po_5p73 l=27.79

.ends parvane_divider
