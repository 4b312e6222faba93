package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts results.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases results]

test table-rows {both rows of the table are kept, worst figures as signoff wrote them} -body {
    set block [results::block [file join $cases report.json] [file join $cases table.md] abc1234]
    list [regexp {\| peak gain at f0 \| at least 34 \| 35.9 \|} $block] \
        [regexp {\| f0 over target \|[^\n]*\| 1.43 \|} $block] [regexp {verdict SIGNOFF OPEN} $block] \
        [regexp {commit\s+abc1234} $block]
} -result {1 1 1 1}

test table-sourced {the phase margin row names its netlist, and the other rows stay as signoff wrote them} -body {
    set block [results::block [file join $cases report.json] [file join $cases table_stability.md] abc1234]
    list [regexp {\| peak gain at f0 \| at least 34 \| 35.9 \|} $block] \
        [regexp {\| phase margin of each forward OTA loop at its stage's feedback network and load \(from schematic stages and bias mirror[^|]*quiet high\) \| at least 60 \| 66.1 \|} $block] \
        [regexp -all {schematic stages} $block]
} -result {1 1 1}

test splice-replaces {the old table between the markers is replaced and the rest kept} -body {
    set readme [text::load [file join $cases readme.md]]
    set text [results::splice $readme "new table\n"]
    list [regexp {old table} $text] [regexp {new table\n<!-- results end -->} $text] [regexp {## Pins} $text]
} -result {0 1 1}

test verdict-missing {a report with no verdict stops} -body {
    results::verdict [file join $cases noverdict.json]
} -returnCodes error -match glob -result {*has no verdict}

test table-missing {a missing table stops} -body {
    results::table [file join $cases nothere.md]
} -returnCodes error -match glob -result {no file *}

test table-garbled {a file that is no signoff table stops} -body {
    results::table [file join $cases garbled.md]
} -returnCodes error -match glob -result {*is not a signoff results table}

test table-short-row {a row with missing cells stops} -body {
    results::table [file join $cases short_row.md]
} -returnCodes error -match glob -result {*has a garbled row*}

test readme-no-markers {a README without the markers stops} -body {
    results::splice [text::load [file join $cases nomarkers.md]] "new table\n"
} -returnCodes error -result {the README has no results markers}

cleanupTests
