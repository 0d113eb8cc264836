# Parvane bias distribution (parvane_bias), drawn in the macro's coordinates

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout draw.tcl]

cellname create parvane_bias
load parvane_bias
box 0 0 0 0

# A single-finger transistor placed by the centre of its diffusion. With its
# gate contact on one side only, the generator shifts the diffusion off the
# cell's origin by 0.18 um (PMOS) or 0.155 um (NMOS).
proc finger {cell name x y side kind} {
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    if {$side eq "top"} {
        place $cell $name $x [expr {$y + $shift}]
    } else {
        place $cell $name $x [expr {$y - $shift}]
    }
}

# One via1 and one via2 stacked on a point
proc stack {x y} {
    via_at via1 $x $y
    via_at via2 $x $y
}

# root row
# Ten 40 um lvt fingers at a 2.9 um pitch in one VDD well, each on its own
# diffusion, gate contact on top, source on the left and drain on the right.
# The drains of the four root units and of the line unit run straight down
# in metal1 into their cascodes below. The VBP diode takes both ends of the
# row in place of dummies, so the replica and the root units have a finger
# of their own size on either side.
set pitch 2.9
set order {xdl xb1 xr1 xr0 xb2 xr2 xr3 xdl xdl xdl}
set cascoded {xr0 xr1 xr2 xr3 xb2}
for {set k 0} {$k < [llength $order]} {incr k} {
    set column($k) [expr {8.0 + $pitch * $k}]
}
set root_bottom 48.0
set pad_bottom 88.205
set pad_top 88.435

# The LP units xr1 to xr3 are 40/1.8, and each sits 0.1 um right of its
# column, so that its drain stays in line with the others and its cascode.
set unit [device sky130_fd_pr__pfet_01v8_lvt w 40 l 2 nf 1 guard 0 topc 1 botc 0]
set unit_lp [device sky130_fd_pr__pfet_01v8_lvt w 40 l 1.8 nf 1 guard 0 topc 1 botc 0]
foreach k [lsort -integer [array names column]] {
    set x $column($k)
    set kind [lindex $order $k]
    set right [expr {$x + 1.145}]
    if {$kind in {xr1 xr2 xr3}} {
        finger $unit_lp root_$k [expr {$x + 0.1}] 68.0 top p
        set left [expr {$x - 0.945}]
    } else {
        finger $unit root_$k $x 68.0 top p
        set left [expr {$x - 1.145}]
    }
    set drain($kind) $right
    switch $kind {
        xdl {
            rect metal1 [expr {$x + 0.9}] 87.8 [expr {$x + 1.26}] $pad_top
            lappend diode_drains $right
        }
        xb1 - xb2 {
            rect metal1 [expr {$x - 0.2}] $pad_bottom [expr {$x + 0.2}] 90.65
            via_at via1 $x 90.45
        }
        default {
            rect metal1 [expr {$x - 0.2}] $pad_bottom [expr {$x + 0.2}] 89.85
            via_at via1 $x 89.65
        }
    }
    foreach {low high} {49.05 52.95 83.05 86.95} {
        via via1 [expr {$left - 0.13}] $low [expr {$left + 0.13}] $high
    }
    if {$kind in $cascoded} {
        rect metal1 [expr {$x + 1.03}] 43.0 [expr {$x + 1.26}] $root_bottom
    }
}

# Well taps: full columns at both ends, li-only strips above and below so
# that the metal1 drains and gate stubs cross them. The left column runs on
# down beside the VBPC diode, which shares the well.
set row_left 6.2
set row_right [expr {$column([expr {[llength $order] - 1}]) + 1.29 + 0.34}]
tap_strip n $row_left 33.0 [expr {$row_left + 0.17}] 89.07
tap_strip n $row_right 47.49 [expr {$row_right + 0.17}] 89.07
tap_strip n [expr {$row_left + 0.17}] 47.49 $row_right 47.66 0
tap_strip n [expr {$row_left + 0.17}] 88.9 $row_right 89.07 0
rect nwell [expr {$row_left - 0.18}] 47.31 [expr {$row_right + 0.35}] 89.25
rect nwell [expr {$row_left - 0.18}] 32.3 9.65 47.31
foreach x [list [expr {$row_left + 0.085}] [expr {$row_right + 0.085}]] {
    foreach {low high} {49.05 52.95 83.05 86.95} {
        via via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
}

# VDD bands, the lower one reaching the switch well's tap on the right
rect metal2 5.6 49.0 37.0 53.0
rect metal2 5.6 83.0 [expr {$row_right + 0.4}] 87.0

# gate lines above the row
rect metal2 7.6 89.45 [expr {$column(6) + 0.3}] 89.85
rect metal2 [expr {$column(1) - 0.2}] 90.25 [expr {$column(4) + 0.3}] 90.65

# VBPC diode xbc, in the row's well below its left end
set diode [device sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 1 guard 0 topc 0 botc 1]
finger $diode xbc 8.0 38.0 bottom p
rect metal1 6.17 33.0 6.97 43.0
rect metal1 8.9 32.565 9.26 33.1
rect metal1 9.03 21.55 9.26 33.0
via_at via1 9.145 21.75

# cascodes
# One 20/0.5 lvt finger below each cascoded unit, its right column in line
# with the unit's drain. Each stands in a well of its own, tied by a tap
# strip on top to its source, because its body is its source.
set cascode [device sky130_fd_pr__pfet_01v8_lvt w 20 l 0.5 nf 1 guard 0 topc 0 botc 1]
set line_y {VBPC 21.75 g1 20.95 g2 20.15 g3 19.35}
foreach {k name gate drain_net} {
    2 xc1 g1 ref
    3 xc0 VBPC ref
    4 xct VBPC nt
    5 xc2 g2 ref
    6 xc3 g3 ref
} {
    set c [expr {$column($k) + 0.75}]
    set gate_of($k) $c
    finger $cascode $name $c 33.0 bottom p
    rect nwell [expr {$c - 0.72}] 21.82 [expr {$c + 0.72}] 43.7
    tap_strip n [expr {$c - 0.54}] 43.34 [expr {$c + 0.54}] 43.51 0 0.2
    tap_strip n [expr {$c - 0.54}] 22.0 [expr {$c + 0.54}] 22.17 0 0.2
    rect viali [expr {$c + 0.31}] 43.34 [expr {$c + 0.48}] 43.51
    rect metal1 [expr {$c + 0.28}] 43.0 [expr {$c + 0.51}] 43.6

    # drain: ref, or nt for the line unit's cascode
    if {$drain_net eq "nt"} {
        stack [expr {$c - 0.395}] 23.8
    } else {
        rect metal1 [expr {$c - 0.51}] 43.0 [expr {$c - 0.28}] 44.75
        via_at via1 [expr {$c - 0.395}] 44.5
    }

    # gate down to its line
    set y [dict get $line_y $gate]
    rect metal1 [expr {$c - 0.2}] [expr {$y - 0.2}] [expr {$c + 0.2}] 22.7
    via_at via1 $c $y
}
rect metal2 8.2 44.3 [expr {$column(6) + 0.75}] 44.7

# unit switches
# One row of single fingers, gate contacts on top, so every column drops
# straight to its line in the gap below: xs1n xs2n xs3n, then in their own
# VDD well xs1p xs1o xs2p xs2o xs3p xs3o. Each entry names the left and the
# right column's net and the gate.
set switch_n [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set switch_p [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set switches {
    xs1n n 27.65 VBPC g1 LP
    xs2n n 28.65 VBPC g2 LP
    xs3n n 29.65 VBPC g3 LP
    xs1p p 30.95 VBPC g1 LPB
    xs1o p 31.95 g1 VDD LP
    xs2p p 32.95 VBPC g2 LPB
    xs2o p 33.95 g2 VDD LP
    xs3p p 34.95 VBPC g3 LPB
    xs3o p 35.95 g3 VDD LP
}
set gate_y {LP 25.4 LPB 27.4}
foreach {name kind x left right gate} $switches {
    finger [set switch_$kind] $name $x 24.0 top $kind
    foreach net [list $left $right] side {-1 1} {
        set center [expr {$x + 0.22 * $side}]
        if {$net eq "VDD"} {
            via_at via1 $center 24.0
        } else {
            set y [dict get $line_y $net]
            rect metal1 [expr {$center - 0.115}] [expr {$y - 0.2}] [expr {$center + 0.115}] 24.5
            via_at via1 $center $y
        }
    }
    set y [dict get $gate_y $gate]
    rect metal1 [expr {$x - 0.145}] 24.7 [expr {$x + 0.145}] [expr {$y + 0.2}]
    via_at via1 $x $y
}
rect nwell 30.4 23.0 37.05 25.2
tap_strip n 36.66 23.3 36.83 24.7 0
rect viali 36.66 23.9 36.83 24.07
rect metal1 36.61 23.85 36.88 53.0
via via1 36.615 50.0 36.875 52.0
via_at via1 36.745 24.0
rect metal2 31.7 23.8 36.88 24.2
rect metal2 27.3 [expr {25.4 - 0.2}] 37.9 [expr {25.4 + 0.2}]
rect metal2 30.7 [expr {27.4 - 0.2}] 37.9 [expr {27.4 + 0.2}]

# gate lines between the cascodes and the NMOS ring
rect metal2 8.2 21.55 35.1 21.95
rect metal2 [expr {$gate_of(2) - 0.2}] 20.75 32.2 21.15
rect metal2 [expr {$gate_of(5) - 0.2}] 19.95 34.2 20.35
rect metal2 [expr {$gate_of(6) - 0.2}] 19.15 36.2 19.55

# NMOS ring
# The line mirror xnr, xnt and xnl (4, 11.4 and two fingers of 8 um, all at
# L = 4) share one orientation, their diffusions level at the top so one
# gate bar joins them. xnl's drain is its middle column. Beside them the
# VPARK diode xnp and xnm1, which mirrors it into VBPC.
set ring_top 18.6
set mirror_top 17.77
set bar_bottom [expr {$mirror_top + 0.16}]
set bar_top [expr {$mirror_top + 0.39}]
foreach {name w l fingers x} {
    xnm1 1.3 1 1 9.0
    xnp 1.3 1 1 11.4
    xnr 4 4 1 16.0
    xnt 11.4 4 1 21.5
    xnl 8 4 2 29.145
} {
    set cell [device sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $fingers guard 0 topc 1 botc 0]
    finger $cell $name $x [expr {$mirror_top - $w / 2.0}] top n
    set step [expr {$l + 0.29}]
    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [expr {$x + ($k - $fingers / 2.0) * $step}]
    }
    set bottom [expr {$mirror_top - $w}]
    set west($name) [lindex $contacts 0]
    set east($name) [lindex $contacts end]
    set middle($name) [expr {$mirror_top - $w / 2.0}]

    # sources to the ring's bottom strip
    switch $name {
        xnm1 {set sources [list $east($name)]}
        xnl {set sources [list $west($name) $east($name)]}
        default {set sources [list $west($name)]}
    }
    foreach source $sources {
        rect metal1 [expr {$source - 0.115}] 5.9 [expr {$source + 0.115}] $bottom
    }
}
rect metal1 [expr {9.0 - 0.48}] $bar_bottom [expr {$east(xnp) + 0.115}] $bar_top
rect metal1 [expr {16.0 - 1.98}] $bar_bottom [expr {$east(xnl) - 0.165}] $bar_top
rect metal1 [expr {$east(xnr) - 0.23}] [expr {$mirror_top - 0.2}] [expr {$east(xnr) + 0.115}] $bar_top

# VPARK comes down from the replica unit into the diode's drain
rect metal1 [expr {$drain(xb1) - 0.115}] $mirror_top [expr {$drain(xb1) + 0.115}] $root_bottom
via_at via1 $drain(xb1) 30.0
rect metal2 [expr {$drain(xb1) - 0.2}] 29.8 37.9 30.2

# VBPC up from xnm1's drain
via_at via1 $west(xnm1) $middle(xnm1)
rect metal2 [expr {$west(xnm1) - 0.15}] $middle(xnm1) [expr {$west(xnm1) + 0.15}] 21.95

# nt from the line cascode down to the mirror's gate bar
set nt_x [expr {$gate_of(4) - 0.395}]
rect metal1 [expr {$nt_x - 0.15}] [expr {$bar_top - 0.05}] [expr {$nt_x + 0.15}] 18.6
stack $nt_x 18.45
rect metal3 [expr {$nt_x - 0.25}] 18.2 [expr {$nt_x + 0.25}] 24.05

# VBT and VBP leave the mirror on met3
stack $east(xnt) 12.0
set line_drain [expr {($west(xnl) + $east(xnl)) / 2.0}]
via_at via1 $line_drain 12.0
rect metal2 [expr {$line_drain - 0.15}] 11.8 34.6 12.2
via_at via2 34.4 12.0

set ring_left 6.0
set ring_right 34.3
tap_strip p [expr {$ring_left + 0.17}] 5.8 $ring_right 5.97
tap_strip p $ring_left 5.8 [expr {$ring_left + 0.17}] 18.77
tap_strip p $ring_right 5.8 [expr {$ring_right + 0.17}] 18.77
tap_strip p [expr {$ring_left + 0.17}] $ring_top $ring_right 18.77 0

# VBT diode xdt
# Twelve 40/2.5 fingers in two rows level with the load's rows, so VBT
# reaches the load's strap through one short bridge. Drawn as the load's
# array: n-tap columns at both ends of each row, VDD on the even columns,
# VBT on the odd ones, gate bars joined by a strap on the right edge.
set left_tap 18.42
set right_tap [expr {$left_tap + 0.33 + 0.81 + 2.79 * 6}]
set x [expr {$left_tap + 0.33}]
set bands(VDD) {{1.0 7.0} {33.0 40.0}}
set bands(VBT) {{19.0 21.0}}
for {set row 0} {$row < 2} {incr row} {
    set base [expr {91.0 + 41.5 * $row}]
    generate sky130_fd_pr__pfet_01v8_lvt xdt_$row $x $base w 40 l 2.5 nf 6 guard 0
    foreach tap [list $left_tap $right_tap] {
        tap_column $tap $base
    }
    set columns [list [expr {$left_tap + 0.085}] VDD [expr {$right_tap + 0.085}] VDD]
    for {set k 0} {$k <= 6} {incr k} {
        lappend columns [expr {$x + 0.325 + 2.79 * $k}] [expr {$k % 2 ? "VBT" : "VDD"}]
    }
    band_vias $columns [array get bands] $base [expr {$row == 1}]
    foreach y [list [expr {$base + 0.065}] [expr {$base + 40.705}]] {
        rect m1 $x $y 38.0 [expr {$y + 0.23}]
    }
}
rect nwell [expr {$left_tap - 0.18}] 91.0 [expr {$right_tap + 0.35}] 173.5
rect m1 36.8 91.065 38.0 173.435
rect m2 18.3 91.9 $right_tap 98.05
rect m2 18.3 123.95 $right_tap 140.55
rect m2 18.3 166.45 $right_tap 173.6
foreach {low high} {109.95 112.05 152.45 154.55} {
    rect m2 18.3 $low 37.9 $high
    via via1 37.2 [expr {$low + 0.1}] 37.6 [expr {$high - 0.1}]
}

# VBT up from the mirror into the diode's lower gate bar
rect metal3 [expr {$east(xnt) - 0.25}] 11.75 [expr {$east(xnt) + 0.25}] 91.45
via_at via2 $east(xnt) 91.2
rect metal1 [expr {$east(xnt) - 0.2}] 90.95 [expr {$east(xnt) + 0.2}] 91.35
via_at via1 $east(xnt) 91.2

# filter resistor and its two MIM units
# The resistor stands in the left column, VBR at its foot beside the gate
# line and ref at its head. The MIM pair lies over the VBT diode with its
# bottom plates on VDD, which also carries VDD from the row to the diode.
set res_x 11.5
set res_y 116.1
place [device sky130_fd_pr__res_high_po_1p41 l 42.7] xrf $res_x $res_y
set foot [expr {$res_y - 22.35}]
set head [expr {$res_y + 22.35}]
via_at via1 $res_x $foot
rect metal2 [expr {$res_x - 0.2}] 90.25 [expr {$res_x + 0.2}] [expr {$foot + 0.3}]
via_at via2 $res_x 90.45
rect metal3 [expr {$res_x - 0.25}] 90.2 [expr {$res_x + 0.25}] 90.7
via_at via3 $res_x 90.45
rect metal4 [expr {$res_x - 0.25}] 90.2 [expr {$res_x + 0.25}] 92.5
via_at via1 $res_x $head
rect metal2 8.2 [expr {$head - 0.3}] [expr {$res_x + 0.2}] [expr {$head + 0.3}]
via_at via2 8.5 $head

set mim [device sky130_fd_pr__cap_mim_m3_1 w 20 l 20 ny 2]
set mim_x 21.93
set mim_y 114.0
place $mim xcf $mim_x $mim_y
rect metal4 [expr {$res_x - 0.25}] 91.7 [expr {$mim_x - 0.47}] 92.6
via via2 31.5 93.5 32.1 97.5
rect metal3 18.6 84.5 19.6 93.5
via via2 18.7 84.7 19.5 86.7

# VBP from the diode's four fingers and the mirror up to its port
foreach x $diode_drains {
    via_at via1 $x 80.0
}
rect metal2 [expr {[lindex $diode_drains 0] - 0.2}] 79.8 [expr {[lindex $diode_drains end] + 0.2}] 80.2
via_at via2 34.4 80.0
rect metal3 34.0 11.75 34.8 162.0

# ref on met3 up the left edge from the switch to the resistor's head,
# IREF on a stub of its own at the pin
rect metal3 8.0 9.2 9.0 [expr {$head + 0.5}]
via_at via2 8.5 89.65
via_at via2 8.5 44.5
rect metal3 8.0 5.5 9.0 6.9

# reference switch xen
# Folded into two 5 um fingers to fit the ring's lower left, between the
# VPARK pair and the mirror. The outer columns meet on a bar below and take
# IREF, the middle one feeds ref.
set switch_x 12.3
set reference [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.5 nf 2 guard 0 topc 1 botc 0]
finger $reference xen $switch_x 9.45 top n
foreach side {-1 1} {
    set x [expr {$switch_x + 0.79 * $side}]
    rect metal1 [expr {$x - 0.115}] 6.3 [expr {$x + 0.115}] 7.0
}
rect metal1 [expr {$switch_x - 0.905}] 6.3 [expr {$switch_x + 0.905}] 6.7
foreach y {6.5 9.5} {
    via_at via1 $switch_x $y
    rect metal2 8.3 [expr {$y - 0.2}] [expr {$switch_x + 0.15}] [expr {$y + 0.2}]
    via_at via2 8.5 $y
}

# EN from the switch's gate pads out to the right edge
rect metal1 [expr {$switch_x - 0.625}] 12.11 [expr {$switch_x + 0.625}] 12.34
via_at via1 $switch_x 12.3
rect metal2 [expr {$switch_x - 0.15}] 12.1 [expr {$switch_x + 0.15}] 15.7
rect metal2 [expr {$switch_x - 0.15}] 15.3 37.9 15.7

# shutdown pull-ups
# xur, xut and xul in one row right of the last cascode, in a well that
# joins the root row's from below, their gates on one bar. Each column
# drops to a via of its own: the sources onto a VDD line that reaches the
# strap on the right, xur's drain up to the cascodes' ref line, xut's left
# to VBT's met3 and xul's straight up into VBP's met3.
set pullup_y 42.0
set pullup [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
foreach {name x drain_y} {xur 29.4 41.0 xut 31.0 40.2 xul 34.62 41.0} {
    finger $pullup $name $x $pullup_y top p
    set pullup_x($name) $x
    set drain_x [expr {$x - 0.22}]
    set source_x [expr {$x + 0.22}]
    rect metal1 [expr {$drain_x - 0.115}] $drain_y [expr {$drain_x + 0.115}] $pullup_y
    via_at via1 $drain_x $drain_y
    set drain($name) $drain_x
    rect metal1 [expr {$source_x - 0.115}] 39.4 [expr {$source_x + 0.115}] $pullup_y
    via_at via1 $source_x 39.4
}
rect nwell 28.2 40.8 35.5 47.31
rect metal2 [expr {$drain(xur) + 0.2}] 39.2 36.88 39.6
via_at via1 36.745 39.4
rect metal2 [expr {$drain(xur) - 0.15}] 40.8 [expr {$drain(xur) + 0.15}] 44.7
rect metal2 [expr {$column(6) + 0.75}] 44.3 [expr {$drain(xur) + 0.15}] 44.7
via_at via2 $east(xnt) 40.2
rect metal2 [expr {$east(xnt) - 0.2}] 40.0 [expr {$drain(xut) + 0.13}] 40.4
via_at via2 $drain(xul) 41.0

# EN up to the gate bar on met3, beside VBP
rect metal1 [expr {$pullup_x(xur) - 0.145}] 42.705 35.58 42.935
stack 35.4 42.82
rect metal3 35.2 15.2 35.6 43.1
via_at via2 35.4 15.5

# supply pieces on the left edge
foreach {low high} {49.5 52.5 83.5 86.5} {
    via via2 5.8 [expr {$low + 0.2}] 7.2 [expr {$high - 0.2}]
    rect metal3 5.5 $low 7.6 $high
}
foreach {low high} {7.0 9.5 13.0 15.5} {
    rect metal1 5.9 $low 7.4 $high
    via via1 6.0 [expr {$low + 0.2}] 7.3 [expr {$high - 0.2}]
    rect metal2 5.6 $low 7.6 $high
    via via2 5.8 [expr {$low + 0.2}] 7.2 [expr {$high - 0.2}]
    rect metal3 5.5 $low 7.6 $high
}

# port stubs on the right edge
foreach {y} {15.5 25.4 27.4 30.0} {
    via_at via2 37.5 $y
    rect metal3 37.0 [expr {$y - 0.5}] 38.0 [expr {$y + 0.5}]
}

# ports
pin VDD metal3 5.5 49.5 7.6 52.5
pin VDD metal3 5.5 83.5 7.6 86.5
pin VSS metal3 5.5 7.0 7.6 9.5
pin VSS metal3 5.5 13.0 7.6 15.5
pin IREF metal3 8.0 5.5 9.0 6.5
pin LP metal3 37.0 24.9 38.0 25.9
pin LPB metal3 37.0 26.9 38.0 27.9
pin VBP metal3 34.0 158.0 38.0 162.0
pin VBT metal1 36.8 120.0 38.0 121.0
pin VPARK metal3 37.0 29.5 38.0 30.5
pin EN metal3 37.0 15.0 38.0 16.0

write_gds $root parvane_bias
quit -noprompt
