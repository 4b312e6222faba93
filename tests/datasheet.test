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

test offsets-known {the offset of each setting is read after its own setting line} -body {
    set found [datasheet::offsets [file join $cases sync.log]]
    list [dict get $found 0 2] [dict get $found 0 8] [dict get $found 1 15]
} -result {-1.84213 -2.10577 0.731904}

test offsets-short {a sync log that names range H code 15 but gives no offset stops} -body {
    datasheet::offsets [file join $cases sync_short.log]
} -returnCodes error -match glob -result {*gives no offset_lsb at range 1 code 15}

test offsets-garbled {an offset printed without its figure stops} -body {
    datasheet::offsets [file join $cases sync_garbled.log]
} -returnCodes error -match glob -result {*gives '' as offset_lsb at range 0 code 8}

test offset-table {one row per setting and one column per corner, in LSB to two places} -setup {
    set run [file join $scratch run]
    set log [text::load [file join $cases sync.log]]
    foreach corner {tt ss_cold ff_hot} change {{} {-1.84213 -3.5} {0.731904 1.249}} {
        file mkdir [file join $run spec sync $corner]
        text::save [file join $run spec sync $corner run.log] [string map $change $log]
    }
} -body {
    split [datasheet::offset_table $run] \n
} -cleanup {
    file delete -force $run
} -result {{| Range and code | tt | ss_cold | ff_hot |} |---|---|---|---| {| L 2 | -1.84 | -3.50 | -1.84 |} {| L 8 | -2.11 | -2.11 | -2.11 |} {| H 15 | 0.73 | 0.73 | 1.25 |}}

test offset-table-corner {a corner without its sync run stops} -setup {
    set run [file join $scratch run]
    foreach corner {tt ff_hot} {
        file mkdir [file join $run spec sync $corner]
        file copy -force [file join $cases sync.log] [file join $run spec sync $corner run.log]
    }
} -body {
    datasheet::offset_table $run
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {no file *ss_cold*}

test sample-rates {every rate of make rates and the tied line} -body {
    set found [datasheet::sample_rates [file join $cases rates.txt]]
    list [dict get $found 0.5] [dict get $found 16] [dict get $found tied]
} -result {0.2248 0.7907 1.7771}

test sample-rates-no-tied {a table without the tied line stops} -body {
    datasheet::sample_rates [file join $cases rates_no_tied.txt]
} -returnCodes error -match glob -result {*gives no current with sample tied high*}

test ceiling-sync-current {the limit of sync_current from the configuration} -body {
    datasheet::ceiling sync_current
} -result 0.5

test mode-rows-missing {a run whose table lacks the wake row stops} -body {
    datasheet::mode_rows [file join $cases table_no_wake.md]
} -returnCodes error -match glob -result {*has no row wake}

cleanupTests
file delete -force $scratch
