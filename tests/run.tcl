# The project's tests: the measurement suite and the whole sign-off run.
# Ends with a line of counts.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

proc result {name ok {why ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $why"
    }
}

# measurement suite
set status [catch {exec tclsh tests/all.tcl 2>@1} output]
puts $output
if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> suitePassed suiteFailed]} {
    incr passed $suitePassed
    incr failed $suiteFailed
    if {$status && $suiteFailed == 0} {
        result measure-suite 0 "exited with an error"
    }
} else {
    result measure-suite 0 "printed no count line"
}

# open items
puts "Open items (signoff/pending):"
set pending [open signoff/pending]
puts [string trimright [read $pending]]
close $pending

# whole sign-off run
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set status [catch {exec $signoff run signoff/parvane.toml 2>@1} output]
puts $output
set verdict [lindex [split [string trimright $output] \n] end]
result signoff-run [expr {!$status && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]}] "ended with: $verdict"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
