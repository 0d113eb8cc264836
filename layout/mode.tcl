# Parvane mode driver (parvane_mode), drawn in the macro's frame

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout draw.tcl]

cellname create parvane_mode
load parvane_mode
box 0 0 0 0

# Four inverters side by side, NMOS below and PMOS above with their gate
# contacts facing: the EN pair (3, 4) on the left, the LP pair (1, 2) on the
# right. Everything between the rows is at the level of gates.
set nfet [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set pfet [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set nrow 44.5
set prow 48.0
set gates 45.95

foreach name {3 4 1 2} x {166.0 171.0 176.0 181.0} {
    place $nfet xmn$name $x $nrow
    place $pfet xmp$name $x $prow
    set column($name) $x

    # gate strap between the two gate contacts
    rect metal1 [expr {$x - 0.145}] 45.0 [expr {$x + 0.145}] 46.98

    # drains joined on the right
    rect metal1 [expr {$x + 0.105}] 44.0 [expr {$x + 0.85}] 44.6
    rect metal1 [expr {$x + 0.105}] 47.4 [expr {$x + 0.85}] 48.0
    rect metal1 [expr {$x + 0.55}] 44.0 [expr {$x + 0.85}] 48.0

    # sources to VSS below and VDD above
    rect metal1 [expr {$x - 0.335}] 42.3 [expr {$x - 0.105}] 44.0
    rect metal1 [expr {$x - 0.335}] 49.0 [expr {$x - 0.105}] 50.45
}

# well and its tap along the top
rect nwell 163.5 46.2 184.5 51.5
tap_strip n 164.0 50.3 184.0 50.47

# one substrate ring round all four inverters
tap_ring p 162.8 42.3 185.8 51.9

# LP_IN and EN_IN from the first gate of each pair down to the bottom edge
foreach name {1 3} {
    set input($name) [expr {$column($name) - 1.25}]
    set x $input($name)
    rect metal1 [expr {$x - 0.3}] [expr {$gates - 0.2}] $column($name) [expr {$gates + 0.2}]
    via via1 [expr {$x - 0.13}] [expr {$gates - 0.15}] [expr {$x + 0.13}] [expr {$gates + 0.15}]
    rect metal2 [expr {$x - 0.2}] 40.9 [expr {$x + 0.2}] [expr {$gates + 0.2}]
    via via2 [expr {$x - 0.2}] 40.95 [expr {$x + 0.2}] 41.35
    rect metal3 [expr {$x - 0.5}] 40.5 [expr {$x + 0.5}] 41.5
}

# LPB and ENB from the first drains of each pair to the second gate, and up
# to the top edge
foreach first {1 3} second {2 4} {
    set x [expr {$column($first) + 2.7}]
    set inverted($first) $x
    rect metal1 [expr {$column($first) + 0.55}] [expr {$gates - 0.2}] [expr {$column($second) + 0.145}] [expr {$gates + 0.2}]
    via via1 [expr {$x - 0.13}] [expr {$gates - 0.15}] [expr {$x + 0.13}] [expr {$gates + 0.15}]
    rect metal2 [expr {$x - 0.25}] [expr {$gates - 0.2}] [expr {$x + 0.25}] 60.0
}

# LP from the second drains to the left edge on met3
set output [expr {$column(2) + 0.7}]
rect metal1 [expr {$output - 0.25}] 45.55 [expr {$output + 0.25}] 46.35
via via1 [expr {$output - 0.13}] 45.8 [expr {$output + 0.13}] 46.1
via via2 [expr {$output - 0.14}] 45.81 [expr {$output + 0.14}] 46.09
rect metal3 157.5 45.55 [expr {$output + 0.25}] 46.35

# EN from the fourth drains down to the bottom edge on met2, under LP
set enable [expr {$column(4) + 0.7}]
rect metal1 [expr {$enable - 0.25}] 45.55 [expr {$enable + 0.25}] 46.35
via via1 [expr {$enable - 0.13}] 45.8 [expr {$enable + 0.13}] 46.1
rect metal2 [expr {$enable - 0.2}] 40.9 [expr {$enable + 0.2}] 46.15
via via2 [expr {$enable - 0.2}] 40.95 [expr {$enable + 0.2}] 41.35
rect metal3 [expr {$enable - 0.5}] 40.5 [expr {$enable + 0.5}] 41.5

# VDD from the well tap and VSS from the ring to the right edge
rect metal1 183.3 50.0 184.2 50.8
via via1 183.4 50.15 184.1 50.65
rect metal2 183.3 50.0 193.0 50.8
via via2 191.3 50.1 192.9 50.7
rect metal3 191.0 49.4 193.8 51.4
rect metal1 185.77 42.3 193.0 43.3
via via1 191.3 42.4 192.9 43.2
via via2 191.3 42.4 192.9 43.2
rect metal3 191.0 41.8 193.8 43.8

# ports, in the order of the subcircuit
pin VDD metal3 191.0 49.4 193.8 51.4
pin VSS metal3 191.0 41.8 193.8 43.8
pin LP_IN metal3 [expr {$input(1) - 0.5}] 40.5 [expr {$input(1) + 0.5}] 41.5
pin LP metal3 157.5 45.55 158.5 46.35
pin LPB metal2 [expr {$inverted(1) - 0.25}] 59.0 [expr {$inverted(1) + 0.25}] 60.0
pin EN_IN metal3 [expr {$input(3) - 0.5}] 40.5 [expr {$input(3) + 0.5}] 41.5
pin EN metal3 [expr {$enable - 0.5}] 40.5 [expr {$enable + 0.5}] 41.5
pin ENB metal2 [expr {$inverted(3) - 0.25}] 59.0 [expr {$inverted(3) + 0.25}] 60.0

write_gds $root parvane_mode
quit -noprompt
