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
