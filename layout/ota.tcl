# Parvane core amplifier (parvane_ota), drawn from the SKY130 device generators

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout draw.tcl]

# input pair M1/M2
# Each instance is folded into two 37.5 um fingers round a shared drain, which
# keeps the drain strip between its own gates and off the tail well. The
# instances lie on their side in two columns either side of a gate channel at
# x = 0, D A B B A D on the left and D B A A B D on the right (A on INN, B on
# INP, D a dummy on tail).
proc pair {} {
    cellname create parvane_ota_pair
    load parvane_ota_pair
    set finger [device sky130_fd_pr__pfet_01v8 w 37.5 l 1 nf 2 guard 0 topc 0 botc 1]
    set offset 19.955
    set pitch 3.3

    set bus(left,tail) -1.885
    set bus(left,n1) -2.685
    set bus(left,d1) -3.485
    set bus(right,tail) 1.885
    set bus(right,d1) 2.685
    set bus(right,n1) 3.485
    set gate(INN) -0.45
    set gate(INP) 0.45

    set order(left) {D A B B A D}
    set order(right) {D B A A B D}
    foreach side {left right} {
        foreach k {2.5 1.5 0.5 -0.5 -1.5 -2.5} kind $order($side) {
            set y [expr {$k * $pitch}]
            if {$side eq "left"} {
                place $finger ${side}_$k -$offset $y 270
                rect metal1 -1.18 [expr {$y - 1.125}] -0.95 [expr {$y + 1.125}]
            } else {
                place $finger ${side}_$k $offset $y 90
                rect metal1 0.95 [expr {$y - 1.125}] 1.18 [expr {$y + 1.125}]
            }
            via_at via1 $bus($side,tail) [expr {$y - 1.29}]
            via_at via1 $bus($side,tail) [expr {$y + 1.29}]

            if {$kind eq "D"} {
                via_at via1 $bus($side,tail) $y
                if {$side eq "left"} {
                    rect metal1 -1.385 [expr {$y - 1.405}] -0.95 [expr {$y + 1.405}]
                } else {
                    rect metal1 0.95 [expr {$y - 1.405}] 1.385 [expr {$y + 1.405}]
                }
                continue
            }

            set drain [expr {$kind eq "A" ? "d1" : "n1"}]
            set input [expr {$kind eq "A" ? "INN" : "INP"}]
            via_at via1 $bus($side,$drain) $y

            set line $gate($input)
            if {$side eq "left"} {
                rect metal1 -1.18 [expr {$y + 0.3}] [expr {$line + 0.18}] [expr {$y + 0.65}]
                via_at via1 $line [expr {$y + 0.475}]
            } else {
                rect metal1 [expr {$line - 0.18}] [expr {$y - 0.65}] 1.18 [expr {$y - 0.3}]
                via_at via1 $line [expr {$y - 0.475}]
            }
        }
    }

    # gate lines and buses
    set ring 10.27
    set edge 11.3
    rect metal2 -0.65 -5.75 -0.25 $edge
    rect metal2 0.25 -5.75 0.65 $edge
    foreach x {-1.885 1.885} {
        rect metal2 [expr {$x - 0.2}] [expr {-$ring - 0.13}] [expr {$x + 0.2}] $edge
        via_at via1 $x [expr {$ring - 0.085}]
        via_at via1 $x [expr {0.085 - $ring}]
    }
    rect metal2 -2.885 -3.6 -2.485 1.95
    rect metal2 2.485 -1.95 2.885 3.6
    rect metal2 -3.685 -$edge -3.285 5.25
    rect metal2 3.285 -$edge 3.685 5.25

    # straps across the channel
    foreach {y left right} {0 -1.885 1.885  3.3 -3.485 2.685  -3.3 -2.685 3.485} {
        rect metal3 [expr {$left - 0.19}] [expr {$y - 0.2}] [expr {$right + 0.19}] [expr {$y + 0.2}]
        via_at via2 $left $y
        via_at via2 $right $y
    }

    # well on the common source
    rect nwell -39.97 -10.7 39.97 10.7
    tap_ring n -39.57 -$ring 39.57 $ring
}

# mirror M3/M4 and M6
# D A B B A D in one row, A the diode M3 and B the output M4, with M6 at the
# right end inside the same substrate ring.
proc mirror {} {
    cellname create parvane_ota_mirror
    load parvane_ota_mirror
    set finger [device sky130_fd_pr__nfet_01v8_lvt w 20 l 8 nf 1 guard 0 topc 1 botc 0]
    set stage [device sky130_fd_pr__nfet_01v8_lvt w 16 l 1 nf 4 guard 0 topc 1 botc 0]

    foreach x {-22.5 -13.5 -4.5 4.5 13.5 22.5} kind {D A B B A D} {
        place $finger mirror_$x $x 0
        set inner [expr {$x > 0 ? $x - 4.145 : $x + 4.145}]
        set outer [expr {$x > 0 ? $x + 4.145 : $x - 4.145}]
        via_at via1 $outer -9.555
        switch $kind {
            D {
                via_at via1 $inner -9.555
                rect metal1 [expr {$x - 4.26}] 9.6 [expr {$x + 4.26}] 10.235
            }
            A {
                rect metal1 [expr {$inner - 0.115}] 9.8 [expr {$inner + 0.115}] 10.1
            }
            B {
                via_at via1 $inner 8.445
            }
        }
    }
    place $stage m6 30 -2

    # gates: the mirror's on d1, M6's on n1
    rect metal1 -17.48 10.005 17.48 10.235
    rect metal1 27.585 6.005 32.415 6.235
    via_at via1 30 6.12
    rect metal2 29.87 6.1 30.13 8.4

    # n1, VSS and OUT lines
    rect metal2 -0.6 8.245 34.0 8.645
    rect metal2 -27.4 -9.755 33.4 -9.355
    foreach x {-27.315 33.315} {
        via_at via1 $x -9.555
    }
    foreach x {27.42 30 32.58} {
        via_at via1 $x -9.555
    }
    rect metal2 28.4 -8.955 34.0 -7.355
    foreach x {28.71 31.29} {
        foreach y {-8.6 -7.7} {
            via_at via1 $x $y
        }
    }

    tap_ring p -27.4 -10.9 33.4 10.9
}

# M5 and M7 in one VDD n-well. Both rows read M5 10 | M5 10 | M7 12 | M7 12,
# with an n-tap column before and after every block, so no diffusion is more
# than 15 um from a tap. Even columns and taps go to VDD, odd columns to the
# block's drain, each through via1 into a met2 band. M5's fingers are
# 40/2.5 and M7's 40/2. M5's gate bars stop
# short of M7's and join on VBT at the left edge, M7's join on VBP at the
# right edge, and the OUT bands run over M7 alone, so OUT stays off VBT.
proc load_array {} {
    # created in memory first, so that load never reads an old .mag
    cellname create parvane_ota_load
    load parvane_ota_load
    box 0 0 0 0

    set row_pitch 41.5
    set left_tap 2.5
    set blocks {M5 10 M5 10 M7 12 M7 12}
    set lengths {M5 2.5 M7 2}
    set drains {M7 OUT M5 tail}
    set drain_metal {M7 20 M5 100}

    # via1 spans of each band in the lower row; the upper row is mirrored
    set bands(VDD) {{1.0 7.0} {33.0 40.0}}
    set bands(OUT) {{19.0 21.0}}
    set bands(tail) {{25.0 29.0}}

    set right_tap $left_tap
    foreach {name fingers} $blocks {
        if {$name eq "M7" && ![info exists split]} {
            set split $right_tap
        }
        set pitch [expr {[dict get $lengths $name] + 0.29}]
        set right_tap [expr {$right_tap + 1.14 + $pitch * $fingers}]
    }
    set right_edge [expr {$right_tap + 6.0}]
    set top [expr {$row_pitch + 41.0}]

    for {set row 0} {$row < 2} {incr row} {
        set base [expr {$row * $row_pitch}]
        set tap $left_tap
        set columns {}
        set block 0
        foreach {name fingers} [concat $blocks {TAP 0}] {
            lappend columns [expr {$tap + 0.085}] VDD
            tap_column $tap $base
            if {$fingers == 0} break

            # M7's drain columns get met1 only around the OUT band. That takes
            # about 5 fF off each of them, and their 20 uA drops at most 5 mV
            # along the li at the far ends of the fingers. The generator calls
            # the odd columns sources, hence viasrc.
            set x [expr {$tap + 0.33}]
            set length [dict get $lengths $name]
            set pitch [expr {$length + 0.29}]
            generate sky130_fd_pr__pfet_01v8_lvt ${name}_${row}_[incr block] $x $base \
                w 40 l $length nf $fingers guard 0 viasrc [dict get $drain_metal $name]
            for {set k 0} {$k <= $fingers} {incr k} {
                set net [expr {$k % 2 ? [dict get $drains $name] : "VDD"}]
                lappend columns [expr {$x + 0.325 + $pitch * $k}] $net
            }
            set tap [expr {$x + 0.81 + $pitch * $fingers}]
        }

        band_vias $columns [array get bands] $base [expr {$row == 1}]

        # gate bars through every gate contact, parted at M7's first tap
        foreach y [list [expr {$base + 0.065}] [expr {$base + 40.705}]] {
            rect m1 0 $y [expr {$split - 0.45}] [expr {$y + 0.23}]
            rect m1 [expr {$split + 0.3}] $y [expr {$right_tap + 1.7}] [expr {$y + 0.23}]
        }
    }
    rect m1 0 40.705 [expr {$split - 0.45}] [expr {$row_pitch + 0.295}]
    rect m1 [expr {$split + 0.3}] 40.705 [expr {$right_tap + 1.7}] [expr {$row_pitch + 0.295}]
    rect nwell [expr {$left_tap - 0.18}] 0 [expr {$right_tap + 0.35}] $top

    # VBT and VBP straps through the gate bars
    rect m1 0 0.065 1.2 [expr {$top - 0.065}]
    rect m1 [expr {$right_tap + 0.5}] 0.065 [expr {$right_tap + 1.7}] [expr {$top - 0.065}]

    # VDD bands at both edges and between the rows
    rect m2 0 -0.5 $right_edge 7.05
    rect m2 0 [expr {$top - 7.05}] $right_edge [expr {$top + 0.5}]
    rect m2 3.0 32.95 $right_tap [expr {$top - 32.95}]

    # OUT bands over M7 and the strap at the right edge
    set out_start [expr {$split + 0.3}]
    rect m2 $out_start 18.95 $right_edge 21.05
    rect m2 $out_start [expr {$top - 21.05}] $right_edge [expr {$top - 18.95}]
    rect m2 [expr {$right_edge - 4.0}] 18.95 $right_edge [expr {$top - 18.95}]

    # Tail bands over M5. The core's tail straps join the two rows.
    set tail_end [expr {$split - 0.3}]
    rect m2 1.6 24.95 $tail_end 29.05
    rect m2 1.6 [expr {$top - 29.05}] $tail_end [expr {$top - 24.95}]

    pin VDD m2 0 -0.5 $right_edge 0.5
    pin VBT m1 0 20.0 1.2 21.0
    pin VBP m1 [expr {$right_tap + 0.5}] 20.0 [expr {$right_tap + 1.7}] 21.0
    pin tail m2 1.6 24.95 3.6 29.05
    pin OUT m2 [expr {$right_edge - 4.0}] 40.0 $right_edge 43.0
}

# Rz and the switches of Cc in one row, with n1 between xsb and xra1 at the
# bottom edge. na2 and nb2 leave at the top for the MIM array.
proc compensation {} {
    cellname create parvane_ota_comp
    load parvane_ota_comp
    box 0 0 0 0

    # devices, each placed by the corner of its guard ring. Column k of a
    # switch sits 0.57 + 0.48 k right of that corner.
    foreach {name device x parameters} {
        xsp nfet_01v8_lvt 1.0 {w 4 l 0.15 nf 1}
        xrb res_high_po_2p85 4.5 {l 11.9}
        xsb nfet_01v8_lvt 11.0 {w 16 l 0.15 nf 4}
        xra1 res_high_po_5p73 19.0 {l 8.44}
        xra2 res_high_po_2p85 28.0 {l 10.47}
        xsa nfet_01v8_lvt 34.0 {w 20 l 0.15 nf 8}
    } {
        generate sky130_fd_pr__$device $name $x 0 {*}$parameters guard 1 viagb 100
    }

    # VSS along the guard rings
    rect m1 0.9 -0.115 39.0 0.115
    rect m1 8.9 -2.0 10.4 0.115

    # LP to the left edge, VPARK and nb1 from xsp. The unused top gate pad
    # of xsp is too small for met1 on its own.
    rect m1 0 0.395 1.935 0.625
    rect m1 0 0.395 0.6 1.4
    rect m1 1.5 4.945 2.3 5.175
    via via1 1.88 2.0 2.14 3.0
    rect m2 0 1.95 2.14 3.05
    via via1 1.44 3.4 1.70 4.4

    # nb1 from xsp, xrb and the even columns of xsb
    via via1 5.5 1.2 7.5 2.2
    foreach k {0 2 4} {
        set x [expr {11.57 + 0.48 * $k}]
        via via1 [expr {$x - 0.13}] 3.4 [expr {$x + 0.13}] 4.4
    }
    rect m2 1.3 3.35 13.7 4.45
    rect m2 5.5 1.15 7.5 4.45

    # nb2 from xrb up to the top edge on m4
    via via1 5.5 15.0 7.5 16.0
    rect m2 5.5 14.95 7.5 26.0
    via via2 5.5 24.2 7.5 25.8
    via via3 5.5 24.2 7.5 25.8
    rect m4 5.0 24.0 8.0 28.0

    # n1 from the odd columns of xsb and xra1, out at the bottom edge
    foreach k {1 3} {
        set x [expr {11.57 + 0.48 * $k}]
        via via1 [expr {$x - 0.13}] 1.2 [expr {$x + 0.13}] 2.2
    }
    via via1 20.0 1.2 24.9 2.2
    rect m2 11.9 1.15 25.0 2.25
    rect m2 16.0 -2.0 17.5 2.25

    # na1 from xra1, xra2 and the odd columns of xsa
    via via1 20.0 11.5 24.9 12.6
    via via1 29.3 1.2 30.7 2.2
    foreach k {1 3 5 7} {
        set x [expr {34.57 + 0.48 * $k}]
        via via1 [expr {$x - 0.13}] 11.5 [expr {$x + 0.13}] 12.6
    }
    rect m2 19.9 11.3 38.2 12.8
    rect m2 29.3 1.15 30.7 12.8

    # na2 from xra2 and the even columns of xsa, up to met3 at the top
    via via1 29.3 13.6 30.7 14.6
    foreach k {0 2 4 6 8} {
        set x [expr {34.57 + 0.48 * $k}]
        via via1 [expr {$x - 0.13}] 16.6 [expr {$x + 0.13}] 17.9
    }
    rect m2 29.3 16.5 38.6 18.0
    rect m2 29.3 13.55 30.7 23.15
    via via2 29.3 22.2 30.7 23.0

    # LPB: gate bars of xsb and xsa, joined on met3, out at the bottom edge
    rect m1 11.665 0.395 14.8 0.625
    rect m1 12.145 16.945 14.8 17.175
    rect m1 14.5 0.395 14.8 20.0
    rect m1 34.665 0.395 40.0 0.625
    rect m1 35.145 20.945 40.0 21.175
    rect m1 39.5 0.395 40.0 21.175
    via via1 14.52 19.2 14.78 19.8
    via via2 14.5 19.2 14.8 19.8
    via via1 39.62 19.2 39.88 19.8
    via via2 39.6 19.2 39.9 19.8
    rect m3 14.45 19.0 40.05 20.0
    via via1 39.62 1.0 39.88 1.6
    rect m2 39.5 -2.0 40.5 1.65

    # pins, then the inner nodes
    foreach {name layer x1 y1 x2 y2} [list \
            n1 m2 16.0 -2.0 17.5 -1.0 \
            LP m1 0 0.395 0.6 1.4 \
            LPB m2 39.5 -2.0 40.5 -1.0 \
            VPARK m2 0 1.95 0.5 3.05 \
            VSS m1 8.9 -2.0 10.4 -1.0] {
        pin $name $layer $x1 $y1 $x2 $y2
    }
    foreach {name layer x y} {na1 m2 26.0 12.0 na2 m2 30.0 20.0 nb1 m2 9.0 3.9 nb2 m4 6.5 27.0} {
        pin $name $layer $x $y $x $y 0
    }
}

# Cc as one MIM array of three columns, Ca twice and then Cb. It stands over
# M7's part of the load array, where met3 is free, because a third row of
# fingers would need 41.5 um more height and the macro may grow by only 20.
# The generator's columns join their top plates and, through the m4 strip on
# their right, their bottom plates. An m4 bar below the array joins the Ca
# columns' top plates.
proc capacitors {} {
    cellname create parvane_ota_cap
    load parvane_ota_cap
    box 0 0 0 0

    # columns, each placed by its top unit
    foreach {name x units} {xca1 0.0 4 xca2 18.86 4 xcb 37.72 3} {
        generate sky130_fd_pr__cap_mim_m3_1 $name $x [expr {17.4 * ($units - 1)}] \
            w 15.8 l 15.8 ny $units
    }

    # na2 under the Ca columns
    rect m4 0.395 -2.0 34.665 -1.0
    rect m4 2.0 -1.0 14.2 0.6
    rect m4 20.86 -1.0 33.06 0.6
}

# top cell
# Mirror at the bottom, pair above it and load above the pair, with M5 over
# the pair so that tail runs straight up into it. The compensation cell
# stands to the right with its n1 edge level with the mirror's n1 line, and
# the MIM array stands over M7. OUT climbs a met4 trunk from M6 between the
# pair and the compensation cell and on up the gap between the second and
# third MIM columns.
proc top {} {
    cellname create parvane_ota
    load parvane_ota
    place parvane_ota_mirror mirror 0 0
    place parvane_ota_pair pair 0 24.6
    place parvane_ota_load load -48.7 40
    place parvane_ota_comp comp 51.5 11.5

    # The MIM array keeps 1.7 um from the end of M5's tail bands, and its
    # second column's bottom-plate strip lies under the OUT trunk.
    set cap_x 13.3
    place parvane_ota_cap cap $cap_x 40.0

    # d1 and n1 down to the mirror
    via_at via2 -3.485 13.5
    rect metal3 -3.685 10.3 -3.285 13.7
    via_at via1 -3.485 10.12
    via_at via2 -3.485 10.5
    rect metal2 -3.615 9.99 -3.355 10.64
    via_at via2 3.485 13.5
    rect metal3 3.285 8.245 3.685 13.7
    via_at via2 3.485 8.445

    # n1 on to the compensation cell
    rect metal2 33.9 8.245 69.0 8.645
    rect metal2 67.5 8.245 69.0 10.0

    # tail up into both of the load's tail bands
    foreach x {-1.885 1.885} {
        via_at via2 $x 35.6
        rect metal3 [expr {$x - 0.2}] 35.4 [expr {$x + 0.2}] 95.7
        via_at via2 $x 67.0
        via_at via2 $x 95.5
    }

    # inputs out to the sides, one the mirror image of the other
    rect metal2 -0.65 35.8 -0.25 37.6
    rect metal2 -39.97 37.2 -0.25 37.6
    rect metal2 0.25 35.8 0.65 37.6
    rect metal2 0.25 37.2 39.97 37.6

    # OUT: M6's line and the trunk, which runs along the second column's
    # bottom-plate strip and ends on a met3 pad above the array
    rect metal2 33.9 -8.955 50.5 -7.355
    via via2 48.7 -8.855 50.3 -7.455
    via via3 48.7 -8.855 50.3 -7.455
    rect metal4 48.5 -9.0 50.5 115.0
    rect metal3 48.5 111.6 52.5 115.0
    via via3 48.7 111.8 50.3 114.8

    # via2 from the load's OUT bands up into each column's bottom plates.
    # They stand in the plates' edge strip, because via2 must keep 0.1 um
    # from the MIM itself.
    foreach {column rows} {0 {59.1 101.6} 1 {59.1 101.6} 2 59.1} {
        set x [expr {$cap_x + 18.86 * $column + 16.15}]
        foreach y $rows {
            via via2 $x $y [expr {$x + 0.8}] [expr {$y + 1.8}]
        }
    }

    # na2 on met3 under the trunk and up to the Ca bar, and nb2 up into
    # the Cb column
    via via2 80.9 33.7 82.1 34.5
    rect metal3 45.965 33.6 82.2 34.6
    via via3 46.165 33.7 47.765 34.5
    rect metal4 45.965 33.6 47.965 38.5
    rect metal4 56.5 39.0 59.5 42.0

    # VSS from the compensation cell's rail to the mirror's ring
    rect metal1 60.4 5.0 61.9 10.0
    rect metal1 33.2 5.0 61.9 6.0

    # shutdown clamp xcl
    # In a guard ring of its own with its drain straight under n1's line and
    # well right of the OUT trunk, so n1 gains only a via. ENB runs on metal1
    # under n1's climb into the compensation cell to its pin beside LPB's.
    place [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100] xcl 64.5 8.6
    via_at via1 64.72 8.445
    rect metal1 64.165 7.87 64.395 8.3
    rect metal1 64.165 5.0 64.395 7.9
    rect metal1 61.9 5.0 64.395 6.0
    rect metal1 64.355 8.815 64.645 10.0
    rect metal1 64.355 9.6 81.7 10.0
    via_at via1 81.5 9.8

    # ports, then the inner nets
    pin VDD metal2 -38.7 115.5 -36.7 117.5
    pin VSS metal2 -27.4 -9.755 -26.4 -9.355
    pin INP metal2 38.97 37.2 39.97 37.6
    pin INN metal2 -39.97 37.2 -38.97 37.6
    pin OUT metal4 48.5 20.0 50.5 22.0
    pin VBP metal1 69.62 60.0 70.82 61.0
    pin VBT metal1 -48.7 60.0 -47.5 61.0
    pin VPARK metal2 51.5 13.45 52.0 14.55
    pin LP metal1 51.5 11.9 52.1 12.9
    pin LPB metal2 91.0 9.5 92.0 10.5
    pin ENB metal2 81.0 9.5 82.0 10.5
    pin tail metal3 -2.085 50.0 -1.685 51.0 0
    pin d1 metal1 -17.48 10.005 -16.48 10.235 0
    pin n1 metal2 50.0 8.245 51.0 8.645 0
}

pair
mirror
load_array
compensation
capacitors
top
write_gds $root parvane_ota
quit -noprompt
