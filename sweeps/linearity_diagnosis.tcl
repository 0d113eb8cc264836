# Parvane linearity bench with one change to the extracted core per case

set root [pwd]
source [file join $root benches decks.tcl]

proc read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set folder [setting SIGNOFF_DIR]
set vdd [setting SIGNOFF_VDD]
set amplitude ""

# The header sets lp, fin_k and case, so the deck's own settings of any of
# them go. A control block in place of the bench's own, with every vector
# saved, makes the op deck.
proc write_deck {path cells {control {}}} {
    global root header amplitude
    set map [dict create benches/leaves.spice [list \
        ".include $cells" ".include [file join $root circuits parvane.spice]"]]
    set lines [expand benches/linearity.sp $map]
    if {$amplitude ne ""} {
        set lines [set_amplitude $lines $amplitude]
    }

    set names {}
    foreach line [read_lines $header] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name] && [string tolower $name] in $names} {
            continue
        }
        lappend kept $line
    }

    if {$control ne {}} {
        set kept [lsearch -all -inline -not -regexp $kept {(?i)^\.save\s}]
        set first [lsearch -regexp $kept {^\.control}]
        set last [lsearch -regexp $kept {^\.endc}]
        set kept [lreplace $kept $first $last .control {*}$control .endc]
    }

    write_lines $path [list "[lindex $lines 0], diagnosis case [setting SIGNOFF_CASE]" \
        ".include $header" {*}$kept .end]
}

# The input sine's amplitude in the deck copy, with its offset and frequency kept
proc set_amplitude {lines amplitude} {
    set found [lsearch -all -regexp $lines {(?i)^vin\s+src\s+0\s+sin\(}]
    if {[llength $found] != 1} {
        error "benches/linearity.sp: expected one sine source vin, found [llength $found]"
    }
    set index [lindex $found 0]
    if {![regexp -nocase {^(vin\s+src\s+0\s+sin\(\s*\S+\s+)\S+(\s.*)$} [lindex $lines $index] -> head tail]} {
        error "benches/linearity.sp: no amplitude in \"[lindex $lines $index]\""
    }
    return [lreplace $lines $index $index "$head$amplitude$tail"]
}

proc simulate {deck} {
    global folder
    return [run_ngspice $folder $deck {"set numdgt=10"}]
}

# Core edits

# First and last line of a subcircuit, the core by default
proc core_range {lines {cell parvane_ota}} {
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    set last [lsearch -regexp $lines "(?i)^\\.ends\\s+$cell"]
    if {$first < 0 || $last < $first} {
        error "no $cell subcircuit in the netlist"
    }
    return [list $first $last]
}

proc is_schematic {lines} {
    lassign [core_range $lines] first last
    return [expr {[lsearch -regexp [lrange $lines $first $last] {(?i)^xm5\s}] >= 0}]
}

# Extracted fingers of M5, the lvt PMOS with one side on tail. Its gate is
# VBP in the core before the repair and VBT after it.
proc tail_fingers {lines} {
    lassign [core_range $lines] first last
    set found {}
    for {set index $first} {$index < $last} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        lassign $fields name drain gate source bulk model
        if {[string match -nocase x* $name] && $model eq "sky130_fd_pr__pfet_01v8_lvt"
                && "tail" in [list $drain $source]} {
            lappend found $index
            lappend gates $gate
        }
    }
    if {[llength $found] ni {10 40} || [llength [lsort -unique $gates]] != 1} {
        error "expected the 10 or 40 fingers of M5 on one gate net, found [llength $found]"
    }
    return $found
}

# Extracted devices of one model in a cell, on a given gate, with every net
# of sides on their drain or source
proc find_devices {lines cell model gate sides} {
    lassign [core_range $lines $cell] first last
    set found {}
    for {set index $first} {$index < $last} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        lassign $fields name drain terminal source bulk type
        if {![string match -nocase x* $name] || $type ne $model || $terminal ne $gate} {
            continue
        }
        set matched 1
        foreach net $sides {
            if {$net ni [list $drain $source]} {
                set matched 0
            }
        }
        if {$matched} {
            lappend found $index
        }
    }
    return $found
}

# counts is the list of counts allowed
proc expect_count {found counts what} {
    if {[llength $found] ni $counts} {
        error "expected [join $counts " or "] $what, found [llength $found]"
    }
    return $found
}

# M7's extracted fingers with one side on OUT, 24 at twice the unit density
# before the repair and 48 after it
proc load_fingers {lines} {
    return [expect_count [find_devices $lines parvane_ota sky130_fd_pr__pfet_01v8_lvt VBP OUT] \
        {24 48} "fingers of M7 (lvt PMOS on VBP with a side on OUT)"]
}

# the bias's diodes for VBP (one finger before the repair, four after it)
# and VBT (12 fingers)
proc load_diode {lines} {
    return [expect_count [find_devices $lines parvane_bias sky130_fd_pr__pfet_01v8_lvt VBP {VBP VDD}] \
        {1 4} "VBP diode fingers (lvt PMOS between VBP and VDD, gate VBP)"]
}

proc tail_diode {lines} {
    return [expect_count [find_devices $lines parvane_bias sky130_fd_pr__pfet_01v8_lvt VBT {VBT VDD}] \
        12 "fingers of the VBT diode (lvt PMOS between VBT and VDD, gate VBT)"]
}

# Multiplies instance parameters of a device line, each of which must be there.
# Values keep their SPICE suffix.
proc scale {line factors} {
    set fields [regexp -all -inline {\S+} $line]
    dict for {parameter factor} $factors {
        set found [lsearch -all -regexp $fields "(?i)^$parameter="]
        if {[llength $found] != 1} {
            error "no single $parameter in \"$line\""
        }
        set index [lindex $found 0]
        set value [lindex [split [lindex $fields $index] =] 1]
        if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $value -> number suffix]} {
            error "$parameter=$value in \"$line\" is not a number"
        }
        lset fields $index "$parameter=[format %.10g [expr {$number * $factor}]]$suffix"
    }
    return [join $fields " "]
}

proc scale_all {lines indices factors} {
    foreach index $indices {
        lset lines $index [scale [lindex $lines $index] $factors]
    }
    return $lines
}

proc tail_gate {lines} {
    return [lindex [regexp -all -inline {\S+} [lindex $lines [lindex [tail_fingers $lines] 0]]] 2]
}

# Replaces one terminal of a device line, by position or the side on VDD
proc rewire {line terminal node} {
    set fields [regexp -all -inline {\S+} $line]
    if {$terminal eq "supply"} {
        set terminal [expr {[lindex $fields 1] eq "VDD" ? 1 : 3}]
    }
    return [join [lreplace $fields $terminal $terminal $node] " "]
}

proc add_to_core {lines added} {
    lassign [core_range $lines] first last
    return [linsert $lines $last {*}$added]
}

# M5's gate on a node of its own, held by a 1 s time constant
proc isolate_tail {lines {drive ""} {supply VDD}} {
    if {$drive eq ""} {
        set drive [tail_gate $lines]
    }
    foreach index [tail_fingers $lines] {
        lset lines $index [rewire [lindex $lines $index] 2 vbp_tail]
    }
    return [add_to_core $lines [list "rtail_gate $drive vbp_tail 1meg" "ctail_gate vbp_tail $supply 1u"]]
}

# M5 isolated, with its source, well and gate 180 mV above the core's, so
# that at ss_cold M5 alone sees 1.8 V and keeps its VSG.
proc raise_tail {lines} {
    foreach index [tail_fingers $lines] {
        lset lines $index [rewire [rewire [lindex $lines $index] supply tail_supply] 4 tail_supply]
    }
    set lines [add_to_core $lines [list "vtail_supply tail_supply VDD 0.18" \
        "vtail_drive vbp_raised [tail_gate $lines] 0.18"]]
    return [isolate_tail $lines vbp_raised tail_supply]
}

proc remove_coupling {lines a b} {
    lassign [core_range $lines] first last
    set kept {}
    set removed 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {$index > $first && $index < $last && [string match -nocase c* [lindex $fields 0]]
                && [lsort [lrange $fields 1 2]] eq [lsort [list $a $b]]} {
            incr removed
            continue
        }
        lappend kept [lindex $lines $index]
    }
    if {$removed == 0} {
        error "no extracted capacitor between $a and $b"
    }
    return $kept
}

# Current through the 0 V source v${name}_sense at the operating point, with
# the input at its mid level
proc operating_current {lines name low high} {
    global folder
    write_lines [file join $folder op_cells.spice] $lines
    write_deck [file join $folder op.sp] [file join $folder op_cells.spice] [list \
        op "let ${name}_current = i(v.xdut.xota.v${name}_sense)" "print ${name}_current"]
    set log [simulate op.sp]
    if {![regexp -line "^${name}_current\\s*=\\s*(\\S+)" $log -> current] || ![string is double -strict $current]} {
        error "op.log: no ${name}_current"
    }
    if {$current < $low || $current > $high} {
        error "op.log: $name current $current A is out of range"
    }
    return $current
}

# M5's drain current
proc tail_current {lines} {
    foreach index [tail_fingers $lines] {
        lset lines $index [rewire [lindex $lines $index] supply tail_supply]
    }
    set lines [isolate_tail [add_to_core $lines {"vtail_sense VDD tail_supply 0"}]]
    return [operating_current $lines tail 10e-6 1e-3]
}

# M7's drain current
proc load_current {lines} {
    foreach index [load_fingers $lines] {
        lset lines $index [rewire [lindex $lines $index] supply load_supply]
    }
    set lines [add_to_core $lines {"vload_sense VDD load_supply 0"}]
    return [operating_current $lines load 50e-6 2e-3]
}

proc ideal_tail {lines current} {
    foreach index [lsort -integer -decreasing [tail_fingers $lines]] {
        set lines [lreplace $lines $index $index]
    }
    return [add_to_core $lines [list [format "itail VDD tail dc %.9g" $current]]]
}

proc ideal_load {lines current} {
    foreach index [lsort -integer -decreasing [load_fingers $lines]] {
        set lines [lreplace $lines $index $index]
    }
    return [add_to_core $lines [list [format "iload VDD OUT dc %.9g" $current]]]
}

# The header's last vdd is the one the deck sees.
proc require_supply {case supply} {
    global vdd header
    set found [lindex [regexp -all -inline -line {^\.param\s+vdd\s*=\s*(\S+)} \
        [join [read_lines $header] \n]] end]
    if {abs($vdd - $supply) > 1e-9 || $found eq "" || abs($found - $supply) > 1e-9} {
        error "case $case runs at vdd=$supply, found SIGNOFF_VDD $vdd and .param vdd=$found"
    }
}

# Cases

proc edit {case lines} {
    global amplitude
    set figures {}
    if {$case < 0 || $case > 13} {
        error "unknown case $case"
    }
    if {[is_schematic $lines] != ($case == 6)} {
        error "case $case needs [expr {$case == 6 ? "--schematic" : "the extracted core"}]"
    }
    switch -- $case {
        0 - 6 {}
        1 {
            set lines [isolate_tail $lines]
        }
        2 {
            set lines [add_to_core $lines {"cvbp_hold VBP VDD 1u"}]
        }
        3 {
            set lines [remove_coupling $lines OUT VBP]
        }
        4 {
            require_supply 4 1.8
            set lines [isolate_tail $lines]
        }
        5 {
            set current [tail_current $lines]
            set lines [ideal_tail $lines $current]
            dict set figures tail_ua [expr {$current * 1e6}]
        }
        7 {
            set lines [raise_tail $lines]
        }
        8 {
            set lines [remove_coupling $lines tail VBT]
        }
        9 {
            set factors {w 2 ad 2 as 2 pd 2 ps 2}
            set lines [scale_all $lines [load_fingers $lines] $factors]
            set lines [scale_all $lines [load_diode $lines] $factors]
        }
        10 {
            set current [load_current $lines]
            set lines [ideal_load $lines $current]
            dict set figures load_ua [expr {$current * 1e6}]
        }
        11 {
            set amplitude 0.1
        }
        12 {
            require_supply 12 1.8
        }
        13 {
            if {[tail_gate $lines] ne "VBT"} {
                error "case 13 needs M5 on VBT, found it on [tail_gate $lines]"
            }
            set factors {w 2 l 2 ad 2 as 2 pd 2 ps 2}
            set lines [scale_all $lines [expect_count [tail_fingers $lines] 40 "fingers of M5"] $factors]
            set lines [scale_all $lines [tail_diode $lines] $factors]
        }
    }
    return [list $lines $figures]
}

if {[catch {
    set value [setting SIGNOFF_CASE]
    if {![string is double -strict $value] || $value != round($value)} {
        error "SIGNOFF_CASE is $value, expected a case number"
    }
    set case [expr {int(round($value))}]

    lassign [edit $case [read_lines $netlist]] lines figures
    write_lines [file join $folder cells_case.spice] $lines
    write_deck [file join $folder linearity.sp] [file join $folder cells_case.spice]
    simulate linearity.sp

    set printed [exec tclsh [file join $root benches post.tcl] linearity]
} message]} {
    puts stderr "linearity_diagnosis.tcl: $message"
    exit 1
}
puts $printed
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
