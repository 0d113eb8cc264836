# Drawing procedures shared by Parvane's layout scripts, coordinates in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# The kit's via1, via2 or via3 array over an area
proc via {kind x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::${kind}_draw
}

# One via of the smallest legal size, centred on a point
proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A generator cell drawn with its origin at a point
proc generate {type name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
}

# A generator cell kept for placing, under the name Magic gives it
proc device {type args} {
    box 0 0 0 0
    magic::gencell sky130::$type scratch_device {*}$args
    set cell [instance list celldef scratch_device]
    select cell scratch_device
    delete
    return $cell
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# A label on a piece of metal, made a port unless it names an inner net
proc pin {name layer x0 y0 x1 y1 {port 1}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    if {$port} {
        port make
    }
}

# A tap strip: diffusion, contacts and li, with metal1 only where asked.
# Strips of a ring abut and never overlap, because diffusion painted over a
# contact erases it there.
proc tap_strip {kind x0 y0 x1 y1 {metal 1} {inset 0.5}} {
    if {$kind eq "n"} {
        rect nsubdiff $x0 $y0 $x1 $y1
        set contact nsubdiffcont
    } else {
        rect psubdiff $x0 $y0 $x1 $y1
        set contact psubdiffcont
    }
    rect locali $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set inner [list [expr {$x0 + $inset}] $y0 [expr {$x1 - $inset}] $y1]
    } else {
        set inner [list $x0 [expr {$y0 + $inset}] $x1 [expr {$y1 - $inset}]]
    }
    rect $contact {*}$inner
    if {$metal} {
        rect viali {*}$inner
        rect metal1 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    }
}

# Substrate or well tap ring of one contact width, on li and met1
proc tap_ring {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    set t 0.17
    set strips [list \
        [list $x0 $y0 $x1 [expr {$y0 + $t}]] \
        [list $x0 [expr {$y1 - $t}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $t}] $y1] \
        [list [expr {$x1 - $t}] $y0 $x1 $y1]]
    foreach strip $strips {
        rect $diffusion {*}$strip
        rect locali {*}$strip
        lassign $strip a b c d
        rect metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
    }
    set inset 0.5
    foreach {a b c d} [list \
            [expr {$x0 + $inset}] $y0 [expr {$x1 - $inset}] [expr {$y0 + $t}] \
            [expr {$x0 + $inset}] [expr {$y1 - $t}] [expr {$x1 - $inset}] $y1 \
            $x0 [expr {$y0 + $inset}] [expr {$x0 + $t}] [expr {$y1 - $inset}] \
            [expr {$x1 - $t}] [expr {$y0 + $inset}] $x1 [expr {$y1 - $inset}]] {
        rect $contact $a $b $c $d
        rect viali $a $b $c $d
    }
}

# n-tap column beside a row of 40 um fingers whose diffusion starts at base
proc tap_column {x base} {
    rect nsd $x [expr {$base + 0.5}] [expr {$x + 0.17}] [expr {$base + 40.5}]
    rect nsc $x [expr {$base + 0.8}] [expr {$x + 0.17}] [expr {$base + 40.2}]
    rect mcon $x [expr {$base + 0.56}] [expr {$x + 0.17}] [expr {$base + 40.44}]
    rect m1 [expr {$x - 0.03}] [expr {$base + 0.5}] [expr {$x + 0.2}] [expr {$base + 40.5}]
}

# via1 from each column of such a row into its net's met2 bands, given as
# spans above the row's base; the upper row of a pair is mirrored
proc band_vias {columns bands base mirrored} {
    foreach {center net} $columns {
        foreach span [dict get $bands $net] {
            lassign $span low high
            if {$mirrored} {
                lassign [list [expr {41.0 - $high}] [expr {41.0 - $low}]] low high
            }
            via via1 [expr {$center - 0.13}] [expr {$base + $low}] \
                [expr {$center + 0.13}] [expr {$base + $high}]
        }
    }
}

# Writes the top cell's GDS into build/gds under the project's root
proc write_gds {root cell} {
    load $cell
    select top cell
    file mkdir [file join $root build gds]
    gds write [file join $root build gds $cell.gds]
}
