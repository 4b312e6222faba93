package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rates.tcl]
set cases [file join $root tests cases rates]

test parse-known {every rate and the tied run are read with their own current} -body {
    set found [rates::parse [file join $cases good.log]]
    list [dict get $found 0.5] [dict get $found 4] [dict get $found 16] [dict get $found tied]
} -result {0.224828 0.352867 0.79066 1.77705}

test table-lines {a comment header, then one line per rate and the tied line last} -body {
    set lines [split [string trim [rates::table [rates::parse [file join $cases good.log]]]] \n]
    set header [lsearch -all -inline -glob $lines #*]
    set figures [lsearch -all -inline -not -glob $lines #*]
    list [expr {[llength $header] > 0}] [lindex $figures 0] [lindex $figures end-1] [lindex $figures end]
} -result {1 {0.5   0.2248} {16    0.7907} {tied  1.7771}}

test parse-empty {a rate whose measurement failed, printed with no figure, stops} -body {
    rates::parse [file join $cases missing.log]
} -returnCodes error -match glob -result {*gives '' as the current at 8 kS/s}

test parse-stopped {a run that stopped before the last rate stops} -body {
    rates::parse [file join $cases stopped.log]
} -returnCodes error -match glob -result {*gives no current at 16 kS/s}

test parse-garbled {a figure that is no number stops} -body {
    rates::parse [file join $cases garbled.log]
} -returnCodes error -match glob -result {*gives 'nan' as the current at 2 kS/s}

test parse-no-tied {a run without the tied figure stops} -body {
    rates::parse [file join $cases no_tied.log]
} -returnCodes error -match glob -result {*gives no current with sample tied high}

test parse-no-log {a run that left no log stops} -body {
    rates::parse [file join $cases nothere.log]
} -returnCodes error -match glob -result {no file *}

cleanupTests
