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

# The header sets lp, fin_k and case, so the deck's own settings of any of
# them go. A control block in place of the bench's own, with every vector
# saved, makes the op deck.
proc write_deck {path cells {control {}}} {
    global root header
    set map [dict create benches/leaves.spice [list \
        ".include $cells" ".include [file join $root circuits parvane.spice]"]]
    set lines [expand benches/linearity.sp $map]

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

proc simulate {deck} {
    global folder
    return [run_ngspice $folder $deck {"set numdgt=10"}]
}

# Core edits

# First and last line of the parvane_ota subcircuit
proc core_range {lines} {
    set first [lsearch -regexp $lines {(?i)^\.subckt\s+parvane_ota\s}]
    set last [lsearch -regexp $lines {(?i)^\.ends\s+parvane_ota}]
    if {$first < 0 || $last < $first} {
        error "no parvane_ota subcircuit in the netlist"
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

# M5's drain current at the operating point, with the input at its mid level
proc tail_current {lines} {
    global folder
    foreach index [tail_fingers $lines] {
        lset lines $index [rewire [lindex $lines $index] supply tail_supply]
    }
    set lines [isolate_tail [add_to_core $lines {"vtail_sense VDD tail_supply 0"}]]
    write_lines [file join $folder op_cells.spice] $lines
    write_deck [file join $folder op.sp] [file join $folder op_cells.spice] {
        op "let tail_current = i(v.xdut.xota.vtail_sense)" "print tail_current"
    }
    set log [simulate op.sp]
    if {![regexp -line {^tail_current\s*=\s*(\S+)} $log -> current] || ![string is double -strict $current]} {
        error "op.log: no tail_current"
    }
    if {$current < 10e-6 || $current > 1e-3} {
        error "op.log: tail current $current A is out of range"
    }
    return $current
}

proc ideal_tail {lines current} {
    foreach index [lsort -integer -decreasing [tail_fingers $lines]] {
        set lines [lreplace $lines $index $index]
    }
    return [add_to_core $lines [list [format "itail VDD tail dc %.9g" $current]]]
}

# Cases

proc edit {case lines} {
    global vdd header
    set figures {}
    if {$case < 0 || $case > 8} {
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
            # The header's last vdd is the one the deck sees.
            set supply [lindex [regexp -all -inline -line {^\.param\s+vdd\s*=\s*(\S+)} \
                [join [read_lines $header] \n]] end]
            if {abs($vdd - 1.8) > 1e-9 || $supply eq "" || abs($supply - 1.8) > 1e-9} {
                error "case 4 runs at vdd=1.8, found SIGNOFF_VDD $vdd and .param vdd=$supply"
            }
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
