# Parvane feedback divider (parvane_divider), drawn in the macro's frame

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout draw.tcl]

cellname create parvane_divider
load parvane_divider
box 0 0 0 0

# One row of 23 vertical segments at the generator's nx pitch, across the
# bottom strip. R1 to R3 fill the middle nine columns and R4's two strings
# the six on either side, so the top leg and R4 share the row's centre and
# a linear gradient leaves the ratio alone.
set top [device sky130_fd_pr__res_high_po_5p73 l 27.79 guard 0]
set bottom [device sky130_fd_pr__res_high_po_5p73 l 27.79 guard 0]
set pitch 6.21
set centre 110.925
set middle 18.625
for {set k -11} {$k <= 11} {incr k} {
    set x($k) [expr {$centre + $pitch * $k}]
    set cell [expr {abs($k) <= 4 ? $top : $bottom}]
    place $cell segment_[expr {$k + 11}] $x($k) $middle
}

# heads, with the met1 pads of the generator between these heights
set low0 2.9
set low1 4.5
set high0 32.7
set high1 34.3

# substrate ring on VSS, 0.48 um clear of the cells
set ring_x0 [expr {$x(-11) - 3.515}]
set ring_x1 [expr {$x(11) + 3.515}]
set ring_y0 [expr {$middle - 16.625}]
set ring_y1 [expr {$middle + 16.625}]
tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1

# dummies tied to the ring at both ends
foreach k {-11 11} {
    rect metal1 [expr {$x($k) - 1.0}] [expr {$ring_y0 + 0.1}] [expr {$x($k) + 1.0}] $low1
    rect metal1 [expr {$x($k) - 1.0}] $high0 [expr {$x($k) + 1.0}] [expr {$ring_y1 - 0.1}]
}

# Serpentine links between neighbours, centre to centre. R1 to R3 run from
# OUT at column 4 down to the tap at column -4; each string of R4 runs from
# the tap outwards to VSS at the row's ends.
proc link {from to y0 y1} {
    global x
    set ends [lsort -real [list $x($from) $x($to)]]
    rect metal1 [lindex $ends 0] $y0 [lindex $ends 1] $y1
}
foreach {a b} {4 3 2 1 0 -1 -2 -3 -4 -5 -6 -7 -8 -9 6 7 8 9} {
    link $a $b $low0 $low1
}
foreach {a b} {3 2 1 0 -1 -2 -3 -4 -5 -6 -7 -8 -9 -10 5 6 7 8 9 10} {
    link $a $b $high0 $high1
}

# The tap feeds string e on met2 below the ring. The jumper is on FB, so it
# keeps clear of the ring's metal, and 1 um wide it adds 1.8 Ohm to R4.
foreach k {-4 5} {
    via via1 [expr {$x($k) - 1.0}] 3.0 [expr {$x($k) + 1.0}] 4.4
    rect metal2 [expr {$x($k) - 1.1}] 0.2 [expr {$x($k) + 1.1}] 4.5
}
rect metal2 [expr {$x(-4) - 1.1}] 0.2 [expr {$x(5) + 1.1}] 1.2

# FB is sensed at the tap and carries no current, so it climbs the gap
# between columns -5 and -4 on 0.3 um of met3 and turns left above the ring
# for the pocket, where it rises on met2.
set fb_x [expr {$x(-5) + $pitch / 2.0}]
via_at via1 $fb_x 3.7
via_at via2 $fb_x 3.7
rect metal2 [expr {$fb_x - 0.25}] 3.4 [expr {$fb_x + 0.25}] 4.0
rect metal3 [expr {$fb_x - 0.2}] 3.4 [expr {$fb_x + 0.2}] 4.0
rect metal3 [expr {$fb_x - 0.15}] 3.4 [expr {$fb_x + 0.15}] 36.15
rect metal3 45.75 35.85 [expr {$fb_x + 0.15}] 36.15
via_at via2 45.95 36.0
rect metal3 45.75 35.8 46.15 36.2
rect metal2 45.75 35.8 46.15 36.2
rect metal2 45.8 35.8 46.1 45.0

# OUT up from column 4 on met3, under the core's OUT trunk
set out_x $x(4)
via via1 [expr {$out_x - 1.2}] 32.8 [expr {$out_x + 1.2}] 34.2
via via2 [expr {$out_x - 1.0}] 32.8 [expr {$out_x + 1.0}] 34.2
rect metal2 [expr {$out_x - 1.3}] 32.7 [expr {$out_x + 1.3}] 34.3
rect metal3 [expr {$out_x - 1.2}] 32.7 [expr {$out_x + 1.2}] 34.3
rect metal3 135.9 32.7 137.5 41.2

# VSS: each string's end goes down to met3. String d's runs on met3 along
# the bottom edge to x 82, where the macro joins it to the VSS ring, which
# keeps it off the stretch of ring that carries the core's current.
foreach k {-10 10} {
    rect metal1 [expr {$x($k) - 1.0}] [expr {$ring_y0 + 0.1}] [expr {$x($k) + 1.0}] $low1
    via via1 [expr {$x($k) - 1.8}] 3.0 [expr {$x($k) + 1.8}] 4.4
    via via2 [expr {$x($k) - 1.6}] 3.0 [expr {$x($k) + 1.6}] 4.4
    rect metal2 [expr {$x($k) - 1.9}] 2.9 [expr {$x($k) + 1.9}] 4.5
}
rect metal3 [expr {$x(-10) - 1.9}] 0.3 [expr {$x(-10) + 1.9}] 4.5
rect metal3 [expr {$x(-10) - 1.9}] 0.3 82.0 2.3
rect metal3 [expr {$x(10) - 1.9}] 0.3 [expr {$x(10) + 0.6}] 4.5

# ports, then the inner nets
pin OUT metal3 135.9 40.2 137.5 41.2
pin FB metal2 45.8 44.0 46.1 45.0
pin VSS metal3 80.0 0.3 82.0 2.3
pin d1 metal1 $x(1) $low0 $x(2) $low1 0
pin d2 metal1 $x(-2) $high0 $x(-1) $high1 0

write_gds $root parvane_divider
quit -noprompt
