package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases datasheet]

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khaki-band-datasheet-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

test f0map-codes {every code of both ranges is read with its own f0} -body {
    set found [datasheet::f0map [file join $cases f0map.log]]
    list [dict get $found 0 2] [dict get $found 0 15] [dict get $found 1 2] [dict get $found 1 15]
} -result {237.50 1781.25 1900.00 14250.00}

test f0map-short {a log without every code stops} -body {
    datasheet::f0map [file join $cases f0map_short.log]
} -returnCodes error -match glob -result {*does not give f0 at all 28 codes}

test harmonics-nine {nine harmonics in order, the fundamental first} -body {
    set levels [datasheet::harmonics [file join $cases thd.log]]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels 2] [lindex $levels 17]
} -result {18 1 1.000000e-03 2 1.000000e-09}

test harmonics-short {a transient that printed fewer than nine harmonics stops} -body {
    datasheet::harmonics [file join $cases thd_short.log]
} -returnCodes error -match glob -result {*does not give nine harmonics}

test condition-corner {process, supply, temperature and passives of a deck} -body {
    datasheet::condition [file join $cases run.sp]
} -result {ss 1.62 0 high high}

test condition-typical {a typical deck names no passives, which are nominal} -body {
    datasheet::condition [file join $cases run_tt.sp]
} -result {tt 1.8 27 nominal nominal}

test condition-none {a deck that signoff did not write names no corner} -body {
    datasheet::condition [file join $cases norun.sp]
} -returnCodes error -match glob -result {*names no corner}

test specs-rows {only the [[spec]] tables are read, each with its own keys} -body {
    set rows [datasheet::specs [file join $cases specs.toml]]
    list [llength $rows] [dict get [lindex $rows 0] figure] [dict get [lindex $rows 1] about]
} -result {2 powerup.settle_ms {model against transistors}}

test records-map {the model's map at code 8 of both ranges} -body {
    set map [datasheet::records [file join $cases records]]
    list [dict get $map L 8 f0] [dict get $map H 8 ratio] [dict get $map L 2 corrected] [dict get $map H 15 corrected]
} -result {838.07 0.8473 2 15}

test records-short {a map without every code stops} -body {
    datasheet::records [file join $cases records_short]
} -returnCodes error -match glob -result {*does not hold all 28 codes}

test report-other-tree {a report whose inputs differ from the tree stops} -setup {
    set path [makeFile {{"verdict": "OPEN", "checks": {}, "inputs": {"README.md": "0000"}}} report.json]
} -body {
    datasheet::report $path
} -cleanup {
    removeFile report.json
} -returnCodes error -match glob -result {*is of another tree (README.md changed since)*}

test report-missing {a run that left no report stops} -body {
    datasheet::report [file join $cases nothere.json]
} -returnCodes error -match glob -result {no file *}

cleanupTests
file delete -force $scratch
