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

# INP from the core's pin straight down to the bottom edge
rect metal2 126.17 87.4 127.17 88.6
via via2 126.27 87.5 127.07 88.5
rect metal3 126.2 0 127.2 88.6

# OUT from the compensation cell's top band to the top edge
rect metal3 136.0 158.0 140.0 $height

# ports, in the order of the top level's subcircuit
to_ring VDD top [expr {$height - 4.5}] 12.0 4.0
pin VDD metal3 10.0 [expr {$height - 1.0}] 14.0 $height
pin VSS metal4 95.0 0 105.0 2.0
pin INP metal3 126.2 0 127.2 1.0
pin OUT metal3 136.0 [expr {$height - 1.0}] 140.0 $height

select top cell
file mkdir [file join $root build gds] [file join $root build lef]
gds write [file join $root build gds parvane.gds]
lef write [file join $root build lef parvane.lef] -hide
quit -noprompt
