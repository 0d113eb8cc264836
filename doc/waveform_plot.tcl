# Draws the start-up or wake-up waveforms of both modes into a PNG, which is
# generated and never edited by hand. Needs ImageMagick's magick.
#   tclsh doc/waveform_plot.tcl startup|wake OUT.png LP0_TABLE LP1_TABLE

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches measure.tcl]
source [file join $here plot.tcl]

if {$argc != 4 || [lindex $argv 0] ni {startup wake}} {
    puts stderr "usage: tclsh doc/waveform_plot.tcl startup|wake OUT.png LP0_TABLE LP1_TABLE"
    exit 1
}
lassign $argv kind picture table0 table1

# Traces, legend and the title's figures of each kind
proc startup_title {table} {
    set result [measure::startup_worst [dict get $table time] [dict get $table v(vdd)] \
        [list [dict get $table v(out)] [dict get $table v(out_late)]] 1e-3]
    lassign [dict get $result each] together late
    format "%.2f us together, %.2f us late" [expr {$together * 1e6}] [expr {$late * 1e6}]
}

proc wake_title {table} {
    set times [dict get $table time]
    set enable [dict get $table v(en_src)]
    set top [measure::settle_time $times $enable [dict get $table v(out_top)] 1e-3]
    set bottom [measure::settle_time $times $enable [dict get $table v(out_bottom)] 1e-3]
    format "%.2f us at 337.5 mV, %.2f us at 87.5 mV" [expr {$top * 1e6}] [expr {$bottom * 1e6}]
}

set traces(startup) {
    v(vdd) gray50 "VDD"
    v(out) "#1f5fbf" "OUT, reference with the supply"
    v(out_late) "#d0602a" "OUT, reference 2 us late"
}
set traces(wake) {
    v(en_src) gray50 "EN"
    v(out_top) "#1f5fbf" "OUT, 337.5 mV in"
    v(out_bottom) "#d0602a" "OUT, 87.5 mV in"
}

# Frame
set panelWidth 420
set panelHeight 260
set left 50
set top 40
set gap 70
set timeTicks {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6}
set microseconds {apply {t {format %d [expr {round($t * 1e6)}]}}}

set legend {}
foreach {name colour label} $traces($kind) {
    lappend legend $colour $label
}

foreach mode {0 1} path [list $table0 $table1] {
    set table [measure::read_table $path]
    set times [dict get $table time]
    set panel [plot::panel [expr {$left + $mode * ($panelWidth + $gap)}] $top \
        $panelWidth $panelHeight {0 6e-6} {0 2.0}]

    plot::grid $panel $timeTicks {0.5 1.0 1.5 2.0}
    foreach {name colour label} $traces($kind) {
        plot::trace $panel $times [dict get $table $name] $colour
    }
    plot::labels $panel $timeTicks {0 0.5 1.0 1.5 2.0} $microseconds {format %.1f}
    plot::titles $panel [format "lp = %d, ss_cold: %s" $mode [${kind}_title $table]] "time (us)"
}

set y [expr {$top + $panelHeight + 58}]
plot::legend $left $y $legend
plot::render $picture [expr {2 * $left + 2 * $panelWidth + $gap}] [expr {$y + 16}]
