# Deck building for command benches, from the project's plain decks

# A setting that signoff passes in the environment, which must be there
proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# The lines of a deck under the project's root, with each include replaced by
# the lines that map gives it, or else by the included file's own lines.
proc expand {path map} {
    global root
    set channel [open [file join $root $path]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set result {}
    foreach line $lines {
        if {![regexp -nocase {^\.include\s+(\S+)\s*$} $line -> included]} {
            lappend result $line
        } elseif {[dict exists $map $included]} {
            lappend result {*}[dict get $map $included]
        } elseif {[file pathtype $included] eq "relative" && [file isfile [file join $root $included]]} {
            lappend result "* from $included" {*}[expand $included $map]
        } else {
            error "$path: no file $included"
        }
    }
    return $result
}

# Runs ngspice in batch on a deck in the folder run, on one thread, and
# returns its log, which is the deck's name with .log. ngspice can exit 0
# after an error in a control block, so the log is read as well.
proc run_ngspice {run deck {init {}}} {
    set channel [open [file join $run .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set ngbehavior=hsa" {*}$init] \n]
    close $channel

    set log [file rootname $deck].log
    set saved [pwd]
    cd $run
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $saved

    set channel [open [file join $run $log]]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line -nocase {^\s*(error|fatal)|aborted|failed!|timestep too small} $text]} {
        error "ngspice failed on $deck, see [file join $run $log]"
    }
    return $text
}
