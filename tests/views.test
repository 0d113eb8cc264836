# The top level's Verilog stub against its SPICE subcircuit

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set circuits [file join $here .. circuits]
source [file join $circuits ports.tcl]

set top [ports::spice [file join $circuits parvane.spice] parvane]

test views-1 {the stub's ports are the SPICE top's, in order} -body {
    ports::compare $top [ports::verilog [file join $circuits parvane.v] parvane]
} -result {}

test views-2 {the SPICE top has the seven pins} -body {
    set top
} -result {VDD VSS INP OUT IREF LP EN}

test views-3 {a missing port is found} -body {
    ports::compare $top [ports::verilog [file join $cases stub_missing.v] parvane]
} -result {{missing LP}}

test views-4 {an extra port is found} -body {
    ports::compare $top [ports::verilog [file join $cases stub_extra.v] parvane]
} -result {{extra FB}}

test views-5 {a swapped pair is found in a non-ANSI header} -body {
    ports::compare $top [ports::verilog [file join $cases stub_order.v] parvane]
} -result {{order VDD VSS OUT INP IREF LP EN against VDD VSS INP OUT IREF LP EN}}

test views-6 {continuation lines of a subcircuit} -body {
    ports::spice [file join $cases top_continued.spice] parvane
} -result {VDD VSS INP OUT IREF LP}

test views-7 {a missing module fails} -body {
    ports::verilog [file join $cases top_continued.spice] parvane
} -returnCodes error -match glob -result {no module parvane in *}

test views-8 {a missing subcircuit fails} -body {
    ports::spice [file join $cases stub_missing.v] parvane
} -returnCodes error -match glob -result {no subcircuit parvane in *}

test views-9 {a missing file fails} -body {
    ports::verilog [file join $cases nothing.v] parvane
} -returnCodes error -match glob -result {couldn't open *}

test views-10 {a garbled header with an empty port fails} -body {
    set channel [file tempfile path garbled.v]
    puts $channel "module parvane (VDD, , INP);\nendmodule"
    close $channel
    try {
        ports::verilog $path parvane
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {empty port in module parvane *}

cleanupTests
