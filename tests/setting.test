package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts setting.tcl]

test range-low {range L code 8 targets 1 kHz} -body {
    set channel [setting::parse L 8]
    list [dict get $channel range_h] [dict get $channel target_hz]
} -result {0 1000.0}

test range-high {range H code 4 targets 4 kHz, eight times L4} -body {
    set channel [setting::parse H 4]
    list [dict get $channel range_h] [dict get $channel target_hz]
} -result {1 4000.0}

test code-ends {codes 2 and 15 are the ends of the range} -body {
    list [dict get [setting::parse L 2] target_hz] [dict get [setting::parse H 15] target_hz]
} -result {250.0 15000.0}

test code-leading-zero {a leading zero is read as decimal} -body {
    dict get [setting::parse L 09] code
} -result 9

test range-wrong {a range other than L or H stops} -body {
    setting::parse M 8
} -returnCodes error -result {RANGE must be L or H, not 'M'}

test range-lower-case {range is case sensitive, as the pin table names it} -body {
    setting::parse l 8
} -returnCodes error -match glob -result {RANGE must be L or H*}

test code-below {code 1 is outside the range} -body {
    setting::parse L 1
} -returnCodes error -match glob -result {CODE must be a whole number from 2 to 15*}

test code-above {code 16 is outside the range} -body {
    setting::parse H 16
} -returnCodes error -match glob -result {CODE must be a whole number from 2 to 15*}

test code-garbled {a code that is no number stops} -body {
    setting::parse L 8k
} -returnCodes error -match glob -result {CODE must be*}

test code-missing {an empty code stops} -body {
    setting::parse L {}
} -returnCodes error -match glob -result {CODE must be*}

test quiet-default {quiet is low unless asked for} -body {
    dict get [setting::parse L 8] quiet_h
} -result 0

test quiet-high {quiet high at range L code 8 keeps the target of the default map} -body {
    set channel [setting::parse L 8 1]
    list [dict get $channel quiet_h] [dict get $channel range_h] [dict get $channel target_hz]
} -result {1 0 1000.0}

test quiet-low-range-high {quiet low is accepted in range H} -body {
    dict get [setting::parse H 15 0] quiet_h
} -result 0

test quiet-wrong {a quiet level other than 0 or 1 stops} -body {
    setting::parse L 8 2
} -returnCodes error -result {QUIET must be 0 or 1, not '2'}

test quiet-garbled {a quiet level given as a word stops} -body {
    setting::parse L 8 yes
} -returnCodes error -match glob -result {QUIET must be 0 or 1*}

test quiet-empty {an empty quiet level stops} -body {
    setting::parse L 8 {}
} -returnCodes error -result {QUIET must be 0 or 1, not ''}

test quiet-range-high {quiet high in range H is refused, because quiet is a range-L pin} -body {
    setting::parse H 8 1
} -returnCodes error -result {QUIET=1 needs RANGE=L, because quiet is a range-L pin}

test models-typical {the typical header loads the tt parameters and typical passives} -body {
    set header [setting::models tt]
    list [regexp {parameters_fet_tt\.spice} $header] [regexp {res_typical__cap_typical\.spice} $header] \
        [regexp {parameters_fet_ss} $header]
} -result {1 1 0}

test models-wrong-kit {a process corner of no kit stops} -body {
    setting::models nokit
} -returnCodes error -match glob -result {no process corner 'nokit'*}

test models-missing-kit {a missing kit folder stops} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
} -body {
    setting::models tt
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no SKY130 models at *}

cleanupTests
