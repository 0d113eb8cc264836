# Prints the crossing run's figures as reStructuredText tables, one line per corner
#   tclsh sweeps/crossings_table.tcl VALUES.csv LIMITS.toml

if {$argc != 2} {
    puts stderr "usage: tclsh sweeps/crossings_table.tcl VALUES.csv LIMITS.toml"
    exit 1
}
lassign $argv valuesPath limitsPath

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Corners, rows and bounds from the limits file. A comment line between the
# rows starts a new table.
set corners {}
set rows {}
set block ""
set group 0
# The corners may come from a file that the limits file includes.
set text [slurp $limitsPath]
if {[regexp -line {^include = "([^"]+)"$} $text -> included]} {
    set text "[slurp $included]\n$text"
}
foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp {^\[\[(\w+)\]\]$} $line -> block]} {
        continue
    }
    if {[string match "#*" $line] && [llength $rows] > 0} {
        incr group
        continue
    }
    if {[regexp {^name = "(\w+)"$} $line -> name]} {
        if {$block eq "corner"} {
            lappend corners $name
        } elseif {$block eq "spec"} {
            set row $name
            lappend rows $row
            set modes($row) {""}
            set groups($row) $group
        }
    } elseif {$block eq "spec" && [regexp {^(min|max) = (\S+)$} $line -> side bound]} {
        dict set bounds($row) $side $bound
    } elseif {$block eq "spec" && [regexp {^at = \{lp = \[?([0-9, ]+)\]?\}$} $line -> list]} {
        set modes($row) [lmap mode [split $list ,] {string cat "lp=" [string trim $mode]}]
    }
}
if {[llength $corners] == 0 || [llength $rows] == 0} {
    error "$limitsPath: no corners or no rows"
}

# Figures, keyed by row and place ("corner" or "corner lp=N")
set lines [split [string trim [slurp $valuesPath]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "$valuesPath: unexpected header"
}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value
    set figure($row,$where) $value
}

# One column per row and mode
set columns {}
foreach row $rows {
    foreach mode $modes($row) {
        dict lappend columns $groups($row) [list $row $mode]
    }
}

proc cell {row mode corner} {
    global figure bounds
    set where [string trim "$corner $mode"]
    if {![info exists figure($row,$where)]} {
        return "none"
    }
    set value $figure($row,$where)
    set text [format %.4g $value]
    set missed 0
    if {[dict exists $bounds($row) min] && $value < [dict get $bounds($row) min]} {
        set missed 1
    }
    if {[dict exists $bounds($row) max] && $value > [dict get $bounds($row) max]} {
        set missed 1
    }
    return [expr {$missed ? "**$text**" : $text}]
}

proc bound {row} {
    global bounds
    set parts {}
    if {[dict exists $bounds($row) min]} {
        lappend parts ">=[dict get $bounds($row) min]"
    }
    if {[dict exists $bounds($row) max]} {
        lappend parts "<=[dict get $bounds($row) max]"
    }
    return [join $parts " "]
}

# A simple table for a group of columns
proc table {columns} {
    global corners
    set header [list crossing]
    set limits [list limit]
    foreach column $columns {
        lassign $column row mode
        lappend header [string trim "$row $mode"]
        lappend limits [bound $row]
    }
    set body [list $limits]
    foreach corner $corners {
        set line [list $corner]
        foreach column $columns {
            lappend line [cell {*}$column $corner]
        }
        lappend body $line
    }

    set widths {}
    foreach index [lsearch -all $header *] {
        set width 0
        foreach line [concat [list $header] $body] {
            set width [expr {max($width, [string length [lindex $line $index]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %-${width}s}] "  "]

    puts $rule
    puts [string trimright [format $format {*}$header]]
    puts $rule
    foreach line $body {
        puts [string trimright [format $format {*}$line]]
    }
    puts $rule
}

set first 1
dict for {group list} $columns {
    if {!$first} {
        puts ""
    }
    table $list
    set first 0
}
