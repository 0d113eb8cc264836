# Draws SNDR against input frequency into a generated PNG, never edited by hand. Needs ImageMagick's magick.
#   tclsh doc/sndr_plot.tcl RUNS PNG
# RUNS is the folder that holds the linearity runs of "make linearity".

set here [file dirname [file normalize [info script]]]
source [file join $here plot.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh doc/sndr_plot.tcl RUNS PNG"
    exit 1
}
lassign $argv runs png

# Figures that post.tcl printed for one run
proc figures {folder} {
    set path [file join $folder post.log]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set figures [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    foreach name {fin_khz sndr_out_db} {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    return $figures
}

set left 70
set top 40
set width 460
set height 260
set panel [plot::panel $left $top $width $height {0 450} {40 90}]
set freqTicks {0 50 100 150 200 250 300 350 400 450}
set sndrTicks {40 50 60 70 80 90}
plot::grid $panel $freqTicks $sndrTicks
plot::line $panel 0 62 450 62 gray40

set y [expr {$top + $height + 62}]
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} colour {"#1f5fbf" "#d0602a" "#b0203a" "#2a9a4a" "#7a3fb0"} {
    set found [lsort -dictionary [glob -nocomplain -type d [file join $runs ${corner}_fin_k_*_lp_0*]]]
    if {[llength $found] < 2} {
        error "fewer than two linearity runs at $corner under $runs"
    }
    set points {}
    foreach folder $found {
        set run [figures $folder]
        lappend points [list [dict get $run fin_khz] [dict get $run sndr_out_db]]
    }
    set points [lsort -real -index 0 $points]
    plot::trace $panel [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}] $colour
    plot::legend $left $y [list $colour $corner]
    incr y 18
}
plot::labels $panel $freqTicks $sndrTicks {format %g} {format %g}
plot::titles $panel "SNDR at OUT (dB), full mode, 0.96 V pp, 1 MS/s; grey line 62 dB" "input frequency (kHz)"
plot::render $png [expr {$left + $width + 40}] $y
