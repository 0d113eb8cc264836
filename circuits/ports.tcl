# Port lists of the top level's views, read from the files

namespace eval ports {}

# Ports of one .subckt, with its continuation lines
proc ports::spice {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set result {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                lappend result $word
            }
            return $result
        }
    }
    error "no subcircuit $cell in $path"
}

# Ports of one Verilog module, in its header's order
proc ports::verilog {path module} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\(\*.*?\*\)} $text "" text
    if {![regexp "\\mmodule\\s+$module\\s*(#\\s*\\(.*?\\)\\s*)?\\((.*?)\\)\\s*;" $text -> parameters header]} {
        error "no module $module in $path"
    }
    set result {}
    foreach declaration [split $header ,] {
        set words [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} [regsub -all {\[[^]]*\]} $declaration ""]]
        if {[llength $words] == 0} {
            error "empty port in module $module in $path"
        }
        lappend result [lindex $words end]
    }
    return $result
}

# Empty when both lists are equal, else what differs
proc ports::compare {expected actual} {
    set problems {}
    foreach name $expected {
        if {$name ni $actual} {
            lappend problems "missing $name"
        }
    }
    foreach name $actual {
        if {$name ni $expected} {
            lappend problems "extra $name"
        }
    }
    if {[llength $problems] == 0 && $expected ne $actual} {
        lappend problems "order [join $actual] against [join $expected]"
    }
    return $problems
}
