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
# line down to it
foreach x {45 60 75 90 105 120} {
    via via2 [expr {$x - 0.9}] 167.0 [expr {$x + 0.9}] 173.5
    to_ring VDD top 167.0 $x
}
foreach x {66 90 114} {
    rect metal2 [expr {$x - 1.0}] 36.0 [expr {$x + 1.0}] 41.645
    via via2 [expr {$x - 0.9}] 36.1 [expr {$x + 0.9}] 37.9
    to_ring VSS bottom 38.0 $x
}

# leaf supplies out to the rings
foreach y {8.25 14.25} {
    to_ring VSS left 5.5 $y 2.5
}
foreach y {51.0 85.0} {
    to_ring VDD left 5.5 $y 3.0
}
to_ring VSS bottom 20.0 48.5 6.0
to_ring VDD right 193.8 50.4 2.0
to_ring VSS right 193.8 42.8 2.0

# VBT: one metal1 bridge onto the load's strap
rect metal1 37.9 120.0 38.7 121.0

# VBP across the load on met3 above the MIM array, down onto its strap
# between the OUT and VDD bands
rect metal3 37.0 161.0 158.02 162.0
rect metal2 156.72 160.8 158.12 162.2
via via2 156.82 161.0 158.02 162.0
via via1 156.92 161.0 157.92 162.0

# OUT along the mirror's bottom edge on met4 to the divider
rect metal4 58.0 40.5 137.7 42.5

# FB from the divider's tap up the core's left side to INN
rect metal2 42.83 63.8 43.33 88.6
rect metal2 42.83 88.2 47.7 88.6

# LP, LPB, VPARK and EN leave the bias on met4, over the divider
foreach {net y right} {LP 25.4 134.8 LPB 27.4 140.8 VPARK 30.0 133.6 EN 15.5 172.2} {
    via via3 37.1 [expr {$y - 0.4}] 37.9 [expr {$y + 0.4}]
    rect metal4 37.0 [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    set bus($net) $y
}

# A bus climbs on met3 from its met4 height to y, then runs right onto a
# met2 pad at the core's left edge
proc climb {x bus y pad_low pad_high} {
    via via3 [expr {$x - 0.2}] [expr {$bus - 0.4}] [expr {$x + 0.2}] [expr {$bus + 0.4}]
    rect metal3 [expr {$x - 0.3}] [expr {$bus - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.3}]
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
via via3 140.1 [expr {$bus(LPB) - 0.4}] 140.7 [expr {$bus(LPB) + 0.4}]
rect metal4 140.0 [expr {$bus(LPB) - 0.5}] 140.8 56.0
via via3 140.1 55.1 140.7 55.9
rect metal3 140.0 55.0 179.0 56.0
via via2 178.45 55.1 178.95 55.9
rect metal2 178.45 59.5 178.95 60.6

# EN from the bus up into the mode driver's output, ENB from the mode
# driver's top onto the core's pin
via via3 171.3 [expr {$bus(EN) - 0.4}] 172.1 [expr {$bus(EN) + 0.4}]
rect metal3 171.2 [expr {$bus(EN) - 0.5}] 172.2 41.0
rect metal2 168.45 59.5 168.95 60.6

# IREF, LP and EN down to the bottom edge
rect metal3 8.0 0 9.0 6.0
rect metal3 174.25 0 175.25 41.0
rect metal3 164.25 0 165.25 41.0

# INP from the core's pin straight down to the bottom edge
rect metal2 126.17 87.4 127.17 88.6
via via2 126.27 87.5 127.07 88.5
rect metal3 126.2 0 127.2 88.6

# OUT from the core's pad above the MIM array to the top edge
rect metal3 136.0 162.6 140.0 $height

# ports, in the order of the top level's subcircuit
to_ring VDD top [expr {$height - 4.5}] 12.0 4.0
rect metal3 10.0 [expr {$height - 2.5}] 14.0 $height
set top_edge [expr {$height - 1.0}]
foreach {name layer x0 y0 x1 y1 class use} [list \
        VDD metal3 10.0 $top_edge 14.0 $height inout power \
        VSS metal4 95.0 0 105.0 2.0 inout ground \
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
