# Runs every test file in this folder and ends with a line of counts

package require tcltest 2.5
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Keep the totals, which cleanupTests clears after printing them
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

# A test file that stops with an error counts as one failure.
set status [runAllTests]
if {$status && $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
