# Parvane macro (parvane): the four drawn leaves, their wiring and the rings

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout draw.tcl]

# Every leaf but the core is drawn in the macro's own frame.
set width 200.0
set height 180.0
set core_x 87.2
set core_y 51.0

foreach leaf {parvane_ota parvane_bias parvane_divider parvane_mode} {
    gds read [file join $root build gds $leaf.gds]
}
cellname create parvane
load parvane
box 0 0 0 0

# leaves
place parvane_ota core $core_x $core_y
place parvane_bias bias 0 0
place parvane_divider divider 0 0
place parvane_mode mode 0 0

# Supply rings on met4, VSS outside and VDD inside. Signals leave the macro
# on met3 under them.
proc ring {x0 y0 x1 y1 t} {
    rect metal4 $x0 $y0 $x1 [expr {$y0 + $t}]
    rect metal4 $x0 [expr {$y1 - $t}] $x1 $y1
    rect metal4 $x0 $y0 [expr {$x0 + $t}] $y1
    rect metal4 [expr {$x1 - $t}] $y0 $x1 $y1
}
ring 0 0 $width $height 2.0
ring 2.5 2.5 [expr {$width - 2.5}] [expr {$height - 2.5}] 2.0

# A met3 strap from a point inside out to one of the rings, with via3 on it
proc to_ring {net side from across {w 2.0}} {
    global width height
    set inner [dict get {VDD 2.5 VSS 0.0} $net]
    set a [expr {$across - $w / 2.0}]
    set b [expr {$across + $w / 2.0}]
    switch $side {
        left {
            rect metal3 $inner $a $from $b
            via via3 [expr {$inner + 0.3}] [expr {$a + 0.1}] [expr {$inner + 1.7}] [expr {$b - 0.1}]
        }
        right {
            set outer [expr {$width - $inner}]
            rect metal3 $from $a $outer $b
            via via3 [expr {$outer - 1.7}] [expr {$a + 0.1}] [expr {$outer - 0.3}] [expr {$b - 0.1}]
        }
        bottom {
            rect metal3 $a $inner $b $from
            via via3 [expr {$a + 0.1}] [expr {$inner + 0.3}] [expr {$b - 0.1}] [expr {$inner + 1.7}]
        }
        top {
            set outer [expr {$height - $inner}]
            rect metal3 $a $from $b $outer
            via via3 [expr {$a + 0.1}] [expr {$outer - 1.7}] [expr {$b - 0.1}] [expr {$outer - 0.3}]
        }
    }
}

# core supplies: the load's top VDD band up to the ring, the mirror's VSS
# line onto a met3 bus under the mirror
foreach x {45 60 75 90 105 120} {
    via via2 [expr {$x - 0.9}] 167.0 [expr {$x + 0.9}] 173.5
    to_ring VDD top 167.0 $x
}
foreach x {66 90 114} {
    rect metal2 [expr {$x - 1.0}] 39.8 [expr {$x + 1.0}] 41.645
    via via2 [expr {$x - 0.9}] 39.9 [expr {$x + 0.9}] 41.5
}
rect metal3 41.9 39.7 115.0 41.7

# The divider fills the bottom strip, so the core's VSS comes down over the
# divider's left dummy, 3.3 um wide for the core's 0.6 mA.
rect metal3 41.9 0 45.2 41.7
via via3 42.1 0.3 45.0 1.7

# leaf supplies out to the rings
foreach y {8.25 14.25} {
    to_ring VSS left 5.5 $y 2.5
}
foreach y {51.0 85.0} {
    to_ring VDD left 5.5 $y 3.0
}
to_ring VDD right 193.8 50.4 2.0
to_ring VSS right 193.8 42.8 2.0

# the divider's two string ends onto the VSS ring
via via3 80.1 0.4 81.9 1.6
via via3 171.2 0.4 173.5 1.6

# VBT: one metal1 bridge onto the load's strap
rect metal1 37.9 120.0 38.7 121.0

# VBP across the load on met3 above the MIM array, down onto its strap
# between the OUT and VDD bands
rect metal3 37.0 161.0 158.02 162.0
rect metal2 156.72 160.8 158.12 162.2
via via2 156.82 161.0 158.02 162.0
via via1 156.92 161.0 157.92 162.0

# OUT from the foot of the core's trunk down to the divider
rect metal4 135.7 40.2 137.7 42.5
via via3 136.0 40.4 137.4 41.0

# FB from the divider up the core's left side to INN
rect metal2 45.8 44.0 46.1 88.6
rect metal2 45.8 88.2 47.7 88.6

# LP, LPB, VPARK and EN leave the bias on met4, rise on met3 over the
# divider's left dummy and run right on met4 in the strip between the
# divider and the mirror. VPARK's track lies between LP's and LPB's, so
# their opposite edges at a change of mode kick it by about equal amounts
# of opposite sign.
foreach {net y x track right} {
    VPARK 30.0 38.7 38.85 133.6
    LPB 27.4 39.5 39.65 140.8
    LP 25.4 40.3 38.05 134.8
    EN 15.5 41.1 37.25 172.2
} {
    via via3 37.1 [expr {$y - 0.4}] 37.9 [expr {$y + 0.4}]
    rect metal4 37.0 [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    foreach level [list $y $track] {
        via via3 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$track + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$track - 0.25}] $right [expr {$track + 0.25}]
    set bus($net) $track
}

# A bus climbs on met3 from its met4 track to y, then runs right onto a
# met2 pad at the core's left edge
proc climb {x bus y pad_low pad_high} {
    via via3 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$bus - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] 138.5 [expr {$y + 0.3}]
    rect metal2 137.7 $pad_low 138.8 $pad_high
    via via2 137.8 [expr {$y - 0.4}] 138.4 [expr {$y + 0.4}]
}

# LP from the bias and the mode driver's left edge to the core's pin,
# VPARK from the bias to the core's pin
climb 134.5 $bus(LP) 63.4 62.9 63.9
rect metal3 134.2 45.55 157.6 46.35
via via1 137.8 63.0 138.4 63.8
rect metal1 137.7 62.9 138.8 63.9
climb 133.3 $bus(VPARK) 65.0 64.45 65.55

# LPB: up on met4 beside the OUT trunk, then over the mode driver to its
# LPB line, which joins the core's pin above it
rect metal4 140.0 [expr {$bus(LPB) - 0.25}] 140.8 56.0
via via3 140.1 55.1 140.7 55.9
rect metal3 140.0 55.0 179.0 56.0
via via2 178.45 55.1 178.95 55.9
rect metal2 178.45 59.5 178.95 60.6

# EN from the bus up into the mode driver's output, ENB from the mode
# driver's top onto the core's pin
via via3 171.3 [expr {$bus(EN) - 0.2}] 172.1 [expr {$bus(EN) + 0.2}]
rect metal3 171.2 [expr {$bus(EN) - 0.3}] 172.2 41.0
rect metal2 168.45 59.5 168.95 60.6

# IREF down to the bottom edge. LP and EN cross the divider to their
# pins, LP over the right dummy and EN on 0.3 um in the gap between columns
# 8 and 9, so no metal lies over a working segment.
rect metal3 8.0 0 9.0 6.0
foreach {x0 x1 over0 over1} {174.25 175.25 177.5 178.5 164.25 165.25 163.56 163.86} {
    rect metal3 $x0 0 $x1 2.0
    rect metal3 [expr {min($x0, $over0)}] 1.0 [expr {max($x1, $over1)}] 2.0
    rect metal3 $over0 1.0 $over1 36.4
    rect metal3 [expr {min($x0, $over0)}] 35.6 [expr {max($x1, $over1)}] 36.4
    rect metal3 $x0 35.6 $x1 41.0
}

# INP from the core's pin down to the bottom edge, 0.3 um wide over the gap
# between the divider's columns 2 and 3
rect metal2 126.17 87.4 127.17 88.6
via via2 126.27 87.5 127.07 88.5
rect metal3 126.2 35.6 127.2 88.6
rect metal3 126.3 0 126.6 36.4
rect metal3 126.2 0 127.2 1.0

# OUT from the core's pad above the MIM array to the top edge
rect metal3 136.0 162.6 140.0 $height

# Ports, in the order of the top level's subcircuit. VDD and VSS are pieces
# of their rings, which a chip's grid straps to from met5.
set top_edge [expr {$height - 1.0}]
foreach {name layer x0 y0 x1 y1 class use} [list \
        VDD metal4 95.0 [expr {$height - 4.5}] 100.0 [expr {$height - 2.5}] inout power \
        VSS metal4 95.0 0 100.0 2.0 inout ground \
        INP metal3 126.2 0 127.2 1.0 input analog \
        OUT metal3 136.0 $top_edge 140.0 $height output analog \
        IREF metal3 8.0 0 9.0 1.0 inout analog \
        LP metal3 174.25 0 175.25 1.0 input signal \
        EN metal3 164.25 0 165.25 1.0 input signal] {
    pin $name $layer $x0 $y0 $x1 $y1
    port class $class
    port use $use
}

select top cell
file mkdir [file join $root build gds] [file join $root build lef]
gds write [file join $root build gds parvane.gds]
lef write [file join $root build lef parvane.lef] -hide
quit -noprompt
