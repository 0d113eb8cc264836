# Parvane feedback divider (parvane_divider), drawn in the macro's frame

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout draw.tcl]

cellname create parvane_divider
load parvane_divider
box 0 0 0 0

# Each unit is two straight halves in series. Halves of one unit stand
# mirrored about the row's centre, so a linear gradient shifts every unit
# alike and the 3R:R ratio stays put.
set body(1) [device sky130_fd_pr__res_high_po_1p41 l 9.52 guard 0]
set body(2) $body(1)
set body(3) $body(1)
set body(4) [device sky130_fd_pr__res_high_po_1p41 l 9.52 guard 0]
set body(dummy) $body(1)

# row D 4b 3b 2b 1b 1a 2a 3a 4a D, at the generator's own nx pitch
set pitch 1.89
set first 40.245
set middle 35.2
set order {dummy 4 3 2 1 1 2 3 4 dummy}
for {set k 0} {$k < 10} {incr k} {
    set x($k) [expr {$first + $pitch * $k}]
    place $body([lindex $order $k]) half_$k $x($k) $middle
}

# substrate ring on VSS, 0.48 um clear of the bodies
set ring_x0 [expr {$x(0) - 1.355}]
set ring_x1 [expr {$x(9) + 1.355}]
set ring_y0 [expr {$middle - 7.49}]
set ring_y1 [expr {$middle + 7.49}]
tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1

# dummies shorted to the ring
foreach k {0 9} {
    rect metal1 [expr {$x($k) - 0.4}] [expr {$middle + 6.7}] [expr {$x($k) + 0.4}] [expr {$ring_y1 - 0.1}]
    rect metal1 [expr {$x($k) - 0.4}] [expr {$ring_y0 + 0.1}] [expr {$x($k) + 0.4}] [expr {$middle - 6.7}]
}

# top ends: FB, d1 and d2 each join two neighbours
foreach {left right} {1 2 3 4 6 7} {
    rect metal1 $x($left) 40.5 $x($right) 41.4
}

# Middle of each unit: the bottom ends of its halves, nested on metal2 with
# the inner unit nearest the row
foreach unit {1 2 3 4} level {26.9 26.1 25.3 24.5} {
    set left [expr {5 - $unit}]
    set right [expr {4 + $unit}]
    foreach k [list $left $right] {
        via via1 [expr {$x($k) - 0.13}] 28.6 [expr {$x($k) + 0.13}] 29.6
        rect metal2 [expr {$x($k) - 0.2}] $level [expr {$x($k) + 0.2}] 29.6
    }
    rect metal2 [expr {$x($left) - 0.2}] $level [expr {$x($right) + 0.2}] [expr {$level + 0.5}]
}

# FB up to the top edge
set fb_x [expr {($x(1) + $x(2)) / 2.0}]
via via1 [expr {$fb_x - 0.13}] 40.6 [expr {$fb_x + 0.13}] 41.3
rect metal2 [expr {$fb_x - 0.25}] 40.55 [expr {$fb_x + 0.25}] 63.8

# OUT from the top of 1a to the right edge on met4
set out_x $x(5)
foreach kind {via1 via2 via3} {
    via $kind [expr {$out_x - 0.3}] 40.4 [expr {$out_x + 0.3}] 41.6
}
rect metal4 [expr {$out_x - 0.5}] 40.5 59.0 42.5

# VSS: the top of 4a and both lower corners of the ring down to one met3 strip
set vss_x $x(8)
via via1 [expr {$vss_x - 0.3}] 40.4 [expr {$vss_x + 0.3}] 41.6
rect metal2 [expr {$vss_x - 0.35}] 40.35 58.6 41.65
via via2 56.4 40.45 58.4 41.55
rect metal3 56.2 20.0 58.6 41.75
foreach {x0 x1} [list [expr {$ring_x0 - 0.03}] 41.3 56.2 [expr {$ring_x1 + 0.03}]] {
    rect metal1 $x0 24.0 $x1 [expr {$ring_y0 + 0.2}]
    via via1 [expr {$x0 + 0.35}] 24.4 [expr {$x1 - 0.35}] 25.6
    via via2 [expr {$x0 + 0.35}] 24.4 [expr {$x1 - 0.35}] 25.6
}
rect metal3 [expr {$ring_x0 - 0.03}] 20.0 41.3 26.0
rect metal3 [expr {$ring_x0 - 0.03}] 20.0 [expr {$ring_x1 + 0.03}] 22.5

# ports, then the inner nets
pin OUT metal4 58.0 40.5 59.0 42.5
pin FB metal2 [expr {$fb_x - 0.25}] 62.8 [expr {$fb_x + 0.25}] 63.8
pin VSS metal3 39.0 20.0 58.0 22.0
pin d1 metal1 $x(3) 40.5 $x(4) 41.4 0
pin d2 metal1 $x(6) 40.5 $x(7) 41.4 0

write_gds $root parvane_divider
quit -noprompt
