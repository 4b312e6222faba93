package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. fit fit.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build fit]
cd $root

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khaki-band-fit-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# |H| of two equal stages whose C1/C2 product is 90, on a log sweep
proc response {tau_low tau_high first last count} {
    set pi [expr {acos(-1)}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set frequency [expr {$first * (double($last) / $first) ** ($index / double($count - 1))}]
        set omega [expr {2 * $pi * $frequency}]
        set low [expr {($omega * $tau_low) ** 2}]
        set high [expr {($omega * $tau_high) ** 2}]
        lappend points $frequency [expr {90.0 * $low / ((1 + $low) * (1 + $high))}]
    }
    return $points
}

# the same form with its f0 at frequency and tau_L four times tau_H
proc centred {frequency} {
    set tau_high [expr {1 / (4 * acos(-1) * $frequency)}]
    response [expr {4 * $tau_high}] $tau_high [expr {$frequency / 4.0}] [expr {$frequency * 4.0}] 81
}

proc near {value expected} {
    expr {abs($value / $expected - 1) < 1e-3}
}

proc sweep_text {points} {
    set lines {}
    foreach {frequency magnitude} $points {
        lappend lines [format "%.12g %.12g" $frequency $magnitude]
    }
    return [join $lines \n]
}

# fit.tcl as make runs it, from the project root, as status, stdout and stderr
proc run {args} {
    set out [file join [temporaryDirectory] fit.out]
    set err [file join [temporaryDirectory] fit.err]
    set status 0
    if {[catch {exec [info nameofexecutable] fit/fit.tcl {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set found [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $found
}

# every path under build/fit with its size and time, and the text of each result
proc snapshot {} {
    set found [list [file isdirectory $::output]]
    set folders [list $::output]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $path]} {
                lappend folders $path
                lappend found $path folder
                continue
            }
            set entry [list [file size $path] [file mtime $path]]
            if {[file dirname $path] eq $::output} {
                lappend entry [viewFile $path]
            }
            lappend found $path $entry
        }
    }
    return $found
}

# files under build/fit written at or after a time in seconds
proc touched {since} {
    set found {}
    foreach {path entry} [lrange [snapshot] 1 end] {
        if {$entry ne "folder" && [lindex $entry 1] >= $since} {
            lappend found $path
        }
    }
    return $found
}

# status, stdout, whether build/fit is unchanged, and stderr of a run that must stop
# File times only count whole seconds, so a file rewritten with the same text would pass the
# snapshot, and any file written since the run began is looked for as well.
proc refused {args} {
    set before [snapshot]
    set start [clock seconds]
    lassign [run {*}$args] status out err
    set unchanged [expr {[snapshot] eq $before && ![llength [touched $start]]}]
    return [list $status $out $unchanged $err]
}

# gain and fit
test gain-product {the channel gain is the product of both stages' C1/C2} -body {
    fit::gain
} -result 90.0

test taus-known {a two-stage response gives its time constants back} -body {
    set found [fit::taus [response 2.0e-4 1.0e-4 100 10000 61]]
    list [near [dict get $found tau_l] 2.0e-4] [near [dict get $found tau_h] 1.0e-4] \
        [near [dict get $found f0_hz] [expr {1 / (2 * acos(-1) * sqrt(2.0e-8))}]]
} -result {1 1 1}

test taus-swapped {swapped corners come back swapped} -body {
    set found [fit::taus [response 1.0e-4 2.0e-4 100 10000 61]]
    list [near [dict get $found tau_l] 1.0e-4] [near [dict get $found tau_h] 2.0e-4]
} -result {1 1}

test taus-known-file {the case sweep of 200 and 100 us fits from its six-digit values} -body {
    set found [fit::taus [fit::sweep tests/cases/fit/good.txt]]
    list [near [dict get $found tau_l] 2.0e-4] [near [dict get $found tau_h] 1.0e-4]
} -result {1 1}

test taus-peaked {a peaked response, whose constant term is below zero, fits exactly} -body {
    set pi [expr {acos(-1)}]
    set points {}
    foreach frequency {600 700 800 900 1000 1100 1200 1300 1400 1500 1600} {
        set omega [expr {2 * $pi * $frequency}]
        set inverse [expr {-0.01 + 1 / (90 * 1.5e-4 ** 2) / $omega ** 2 + 1.5e-4 ** 2 / 90 * $omega ** 2}]
        lappend points $frequency [expr {1 / $inverse}]
    }
    set found [fit::taus $points]
    list [near [dict get $found a] -0.01] [near [dict get $found tau_l] 1.5e-4] [near [dict get $found tau_h] 1.5e-4]
} -result {1 1 1}

test taus-no-band-pass {a response that only falls stops} -body {
    fit::taus [fit::sweep tests/cases/fit/low_pass.txt]
} -returnCodes error -match glob -result {no band-pass, the fit of 1/|H| gives b = -* and c = *, and both must be above 0}

test solve-one-frequency {points at a single frequency cannot be fitted} -body {
    fit::solve {1000 1.0 1000 1.0 1000 1.0 1000 1.0}
} -returnCodes error -match glob -result {the sweep cannot separate the three terms*}

# corrected code
test code-fast {range H code 10 at 12 kHz runs 20% fast and needs code 8} -body {
    set found [fit::result [setting::parse H 10] [centred 12000]]
    list [near [dict get $found f0_hz] 12000] [near [dict get $found ratio] 1.2] [dict get $found corrected]
} -result {1 1 8}

test code-slow {range L code 8 at 800 Hz runs 20% slow and needs code 10} -body {
    set found [fit::result [setting::parse L 8] [centred 800]]
    list [near [dict get $found ratio] 0.8] [dict get $found corrected]
} -result {1 10}

test code-on-target {range H code 4 at 4 kHz keeps its code} -body {
    dict get [fit::result [setting::parse H 4] [centred 4000]] corrected
} -result 4

test code-clipped-high {range H code 14 at 10 kHz would need 19.6 and gets 15} -body {
    set found [fit::result [setting::parse H 14] [centred 10000]]
    list [near [dict get $found ratio] [expr {10000 / 14000.0}]] [dict get $found corrected]
} -result {1 15}

test code-clipped-low {range L code 3 at 1 kHz would need 1.1 and gets 2} -body {
    set found [fit::result [setting::parse L 3] [centred 1000]]
    list [near [dict get $found ratio] [expr {1000 / 375.0}]] [dict get $found corrected]
} -result {1 2}

test code-rounded {the corrected code is rounded, not truncated} -body {
    list [fit::correct 10 [expr {10 / 8.6}]] [fit::correct 10 [expr {10 / 8.4}]]
} -result {9 8}

test code-unclipped-in-range {a code within 2 to 15 is its own unclipped code} -body {
    set found [fit::result [setting::parse H 10] [centred 12000]]
    list [dict get $found unclipped] [dict get $found corrected]
} -result {8 8}

test code-far-above {range L code 2 at 110 times its target would need code 0 and gets 2} -body {
    set found [fit::result [setting::parse L 2] [fit::sweep tests/cases/fit/far_above.txt]]
    list [near [dict get $found ratio] 110] [dict get $found unclipped] [dict get $found corrected]
} -result {1 0 2}

test code-far-below {range H code 15 at a tenth of its target would need code 150 and gets 15} -body {
    set found [fit::result [setting::parse H 15] [fit::sweep tests/cases/fit/far_below.txt]]
    list [near [dict get $found ratio] 0.1] [dict get $found unclipped] [dict get $found corrected]
} -result {1 150 15}

test report-clipped-high {a code clipped to 2 is reported with the code it would have needed} -body {
    set channel [setting::parse L 3]
    lrange [split [fit::report heading $channel [fit::result $channel [centred 1000]]] \n] end-2 end
} -result {{corrected_code = 2} {clipped = yes} {The code range cannot bring f0 down to its target, because f0 is too high even for code 2 and the unclipped code would be 1.}}

test report-clipped-low {a code clipped to 15 is reported with the code it would have needed} -body {
    set channel [setting::parse H 14]
    lrange [split [fit::report heading $channel [fit::result $channel [centred 10000]]] \n] end-2 end
} -result {{corrected_code = 15} {clipped = yes} {The code range cannot bring f0 up to its target, because f0 is too low even for code 15 and the unclipped code would be 20.}}

test report-in-range {a code within range ends the report with clipped = no} -body {
    set channel [setting::parse L 8]
    lrange [split [fit::report heading $channel [fit::result $channel [centred 800]]] \n] end-1 end
} -result {{corrected_code = 10} {clipped = no}}

# sweep files
test sweep-good {comments and blank lines are skipped and every point is kept} -body {
    set points [fit::sweep tests/cases/fit/good.txt]
    list [expr {[llength $points] / 2}] [lrange $points 0 1] [lrange $points end-1 end]
} -result {11 {300.0 10.8151} {3200.0 16.8085}}

test sweep-garbled {a comma-separated file whose header has no # stops at its first line} -body {
    fit::sweep tests/cases/fit/garbled.txt
} -returnCodes error -result {tests/cases/fit/garbled.txt line 1: 'frequency_hz,magnitude' is not a frequency and a magnitude}

test sweep-not-numeric {a magnitude that is no number stops at its line} -body {
    fit::sweep tests/cases/fit/not_numeric.txt
} -returnCodes error -result {tests/cases/fit/not_numeric.txt line 5: '650 n/a' is not a frequency and a magnitude}

test sweep-short {seven points are too few} -body {
    fit::sweep tests/cases/fit/short.txt
} -returnCodes error -result {tests/cases/fit/short.txt has 7 points, and the fit needs at least 8}

test sweep-falling {a frequency below the one before stops} -body {
    fit::sweep tests/cases/fit/falling.txt
} -returnCodes error -result {tests/cases/fit/falling.txt line 8: frequency 1000 Hz does not rise above 1250 Hz of line 7}

test sweep-repeated {a repeated frequency stops} -body {
    fit::sweep tests/cases/fit/repeated.txt
} -returnCodes error -result {tests/cases/fit/repeated.txt line 7: frequency 800 Hz does not rise above 800 Hz of line 6}

test sweep-negative {a magnitude below zero stops} -body {
    fit::sweep tests/cases/fit/negative.txt
} -returnCodes error -result {tests/cases/fit/negative.txt line 6: magnitude -36.1137 is not above 0}

test sweep-zero {a magnitude of zero stops} -body {
    fit::sweep tests/cases/fit/zero.txt
} -returnCodes error -result {tests/cases/fit/zero.txt line 10: magnitude 0 is not above 0}

test sweep-comma {a comma-separated copy, with spaces around some commas, gives the same points} -body {
    expr {[fit::sweep tests/cases/fit/good_comma.txt] eq [fit::sweep tests/cases/fit/good.txt]}
} -result 1

test sweep-comma-empty {an empty field after the comma stops at its line} -body {
    fit::sweep tests/cases/fit/comma_empty.txt
} -returnCodes error -result {tests/cases/fit/comma_empty.txt line 7: '1000,' is not a frequency and a magnitude}

test sweep-comma-double {two commas stop at their line} -body {
    fit::sweep tests/cases/fit/comma_double.txt
} -returnCodes error -result {tests/cases/fit/comma_double.txt line 8: '1250,,39.6103' is not a frequency and a magnitude}

test sweep-comma-three {three comma-separated fields stop at their line} -body {
    fit::sweep tests/cases/fit/comma_three.txt
} -returnCodes error -result {tests/cases/fit/comma_three.txt line 6: '800,36.1137,0.01' is not a frequency and a magnitude}

test sweep-semicolon {a semicolon is no separator} -body {
    fit::sweep tests/cases/fit/semicolon.txt
} -returnCodes error -result {tests/cases/fit/semicolon.txt line 2: '300;10.8151' is not a frequency and a magnitude}

test sweep-comma-header {a comma-separated header without '#' stops at line 1} -body {
    fit::sweep tests/cases/fit/comma_header.txt
} -returnCodes error -result {tests/cases/fit/comma_header.txt line 1: 'frequency_hz, magnitude' is not a frequency and a magnitude}

test sweep-missing {a missing file stops} -body {
    fit::sweep tests/cases/fit/nothere.txt
} -returnCodes error -result {no sweep file tests/cases/fit/nothere.txt}

test sweep-not-finite {infinity and hexadecimal are no magnitudes} -setup {
    set path [makeFile "1000 Inf\n" infinite.txt]
} -body {
    fit::sweep $path
} -cleanup {
    removeFile infinite.txt
} -returnCodes error -match glob -result {*line 1: '1000 Inf' is not a frequency and a magnitude}

# deck
test deck-settings {the deck runs range H code 4 at tt on one thread, searching 1333 to 12000 Hz and fitting 1.1 either side of the peak} -body {
    set deck [fit::deck $root [setting::parse H 4]]
    regexp -line {^ac dec 100 (\S+) (\S+)$} $deck -> start stop
    list [regexp -line {^set num_threads=1$} $deck] [regexp -line {^alterparam code = 4$} $deck] \
        [regexp -line {^alterparam range_h = 1$} $deck] [regexp {parameters_fet_tt\.spice} $deck] \
        [regexp -line "^\\.include [file join $root ip khaki_band.sp]\$" $deck] \
        [regexp -line {^\.temp 27$} $deck] [regexp -line {^\.param vdd=1\.8$} $deck] \
        [near $start [expr {4000 / 3.0}]] [near $stop 12000] \
        [regexp -line {^let start = peak / 1\.1$} $deck] [regexp -line {^let stop = peak \* 1\.1$} $deck] \
        [regexp -line {^ac dec 400 \$start \$stop$} $deck] [regexp {@} $deck]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 0}

# the command, always on sweep files so that ngspice never runs
test command-fast {a sweep of range H code 10 at 12 kHz prints and writes code 8} -setup {
    set sweep [makeFile [sweep_text [centred 12000]] fast_h10.txt]
    set result [file join $output H10_fast_h10.txt]
    file delete $result
} -body {
    lassign [run H 10 $sweep] status out err
    set lines [split $out \n]
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line =] name value
        dict set values [string trim $name] [string trim $value]
    }
    list $status $err [lindex $lines 0] [lsort [dict keys $values]] \
        [near [dict get $values tau_l_s] [expr {1 / (acos(-1) * 12000)}]] \
        [near [dict get $values tau_h_s] [expr {1 / (4 * acos(-1) * 12000)}]] \
        [near [dict get $values f0_hz] 12000] [near [dict get $values f0_over_target] 1.2] \
        [dict get $values target_hz] [dict get $values corrected_code] [dict get $values clipped] \
        [lindex $lines end] [expr {[viewFile $result] eq $out}]
} -cleanup {
    file delete $result
    removeFile fast_h10.txt
} -match glob -result {0 {} {khaki-band range H code 10, sweep from */fast_h10.txt} {clipped corrected_code f0_hz f0_over_target target_hz tau_h_s tau_l_s} 1 1 1 1 10000 8 no {clipped = no} 1}

test command-far-above {a sweep 110 times above its target prints code 2, clipped, and why} -setup {
    set result [file join $output L2_far_above.txt]
    file delete $result
} -body {
    lassign [run L 2 tests/cases/fit/far_above.txt] status out err
    set lines [split $out \n]
    list $status $err [llength $lines] [lrange $lines 5 end] [expr {[viewFile $result] eq $out}]
} -cleanup {
    file delete $result
} -result {0 {} 9 {{f0_over_target = 110} {corrected_code = 2} {clipped = yes} {The code range cannot bring f0 down to its target, because f0 is too high even for code 2 and the unclipped code would be 0.}} 1}

test command-far-below {a sweep at a tenth of its target prints code 15, clipped, and why} -setup {
    set result [file join $output H15_far_below.txt]
    file delete $result
} -body {
    lassign [run H 15 tests/cases/fit/far_below.txt] status out err
    set lines [split $out \n]
    list $status $err [llength $lines] [lrange $lines 5 end] [expr {[viewFile $result] eq $out}]
} -cleanup {
    file delete $result
} -result {0 {} 9 {{f0_over_target = 0.1} {corrected_code = 15} {clipped = yes} {The code range cannot bring f0 up to its target, because f0 is too low even for code 15 and the unclipped code would be 150.}} 1}

test command-comma {a comma-separated sweep prints the same fit as its whitespace copy} -setup {
    set results [list [file join $output L9_good.txt] [file join $output L9_good_comma.txt]]
    file delete {*}$results
} -body {
    lassign [run L 9 tests/cases/fit/good.txt] status out err
    lassign [run L 9 tests/cases/fit/good_comma.txt] comma_status comma_out comma_err
    list $status $err $comma_status $comma_err [lindex [split $comma_out \n] 0] \
        [expr {[string map {good_comma.txt good.txt} $comma_out] eq $out}] [lindex [split $out \n] end] \
        [expr {[viewFile [lindex $results 1]] eq $comma_out}]
} -cleanup {
    file delete {*}$results
} -result {0 {} 0 {} {khaki-band range L code 9, sweep from tests/cases/fit/good_comma.txt} 1 {clipped = no} 1}

test command-range {a bad range stops with status 1 and writes nothing} -body {
    refused M 8 tests/cases/fit/good.txt
} -result {1 {} 1 {make fit: RANGE must be L or H, not 'M'}}

test command-code {a bad code stops with status 1 and writes nothing} -body {
    refused H 16 tests/cases/fit/good.txt
} -result {1 {} 1 {make fit: CODE must be a whole number from 2 to 15, not '16'}}

test command-usage {a missing code stops with status 1 and writes nothing} -body {
    refused H
} -result {1 {} 1 {make fit: usage: tclsh fit/fit.tcl RANGE CODE ?SWEEP?}}

test command-missing {a missing sweep file stops with status 1 and writes nothing} -body {
    refused H 4 tests/cases/fit/nothere.txt
} -result {1 {} 1 {make fit: no sweep file tests/cases/fit/nothere.txt}}

test command-garbled {a garbled sweep stops with status 1 and writes nothing} -body {
    refused H 4 tests/cases/fit/garbled.txt
} -result {1 {} 1 {make fit: tests/cases/fit/garbled.txt line 1: 'frequency_hz,magnitude' is not a frequency and a magnitude}}

test command-comma-empty {an empty comma-separated field stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/comma_empty.txt
} -result {1 {} 1 {make fit: tests/cases/fit/comma_empty.txt line 7: '1000,' is not a frequency and a magnitude}}

test command-comma-double {two commas stop with status 1 and write nothing} -body {
    refused L 8 tests/cases/fit/comma_double.txt
} -result {1 {} 1 {make fit: tests/cases/fit/comma_double.txt line 8: '1250,,39.6103' is not a frequency and a magnitude}}

test command-comma-three {three comma-separated fields stop with status 1 and write nothing} -body {
    refused L 8 tests/cases/fit/comma_three.txt
} -result {1 {} 1 {make fit: tests/cases/fit/comma_three.txt line 6: '800,36.1137,0.01' is not a frequency and a magnitude}}

test command-semicolon {a semicolon-separated sweep stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/semicolon.txt
} -result {1 {} 1 {make fit: tests/cases/fit/semicolon.txt line 2: '300;10.8151' is not a frequency and a magnitude}}

test command-comma-header {a header without '#' stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/comma_header.txt
} -result {1 {} 1 {make fit: tests/cases/fit/comma_header.txt line 1: 'frequency_hz, magnitude' is not a frequency and a magnitude}}

test command-not-numeric {a sweep with a word for a number stops with status 1 and writes nothing} -body {
    refused H 4 tests/cases/fit/not_numeric.txt
} -result {1 {} 1 {make fit: tests/cases/fit/not_numeric.txt line 5: '650 n/a' is not a frequency and a magnitude}}

test command-short {a short sweep stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/short.txt
} -result {1 {} 1 {make fit: tests/cases/fit/short.txt has 7 points, and the fit needs at least 8}}

test command-falling {a falling sweep stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/falling.txt
} -result {1 {} 1 {make fit: tests/cases/fit/falling.txt line 8: frequency 1000 Hz does not rise above 1250 Hz of line 7}}

test command-negative {a magnitude below zero stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/negative.txt
} -result {1 {} 1 {make fit: tests/cases/fit/negative.txt line 6: magnitude -36.1137 is not above 0}}

test command-zero {a magnitude of zero stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/zero.txt
} -result {1 {} 1 {make fit: tests/cases/fit/zero.txt line 10: magnitude 0 is not above 0}}

test command-no-band-pass {a sweep with no band-pass stops with status 1 and writes nothing} -body {
    refused L 8 tests/cases/fit/low_pass.txt
} -match glob -result {1 {} 1 {make fit: tests/cases/fit/low_pass.txt: no band-pass, the fit of 1/|H| gives b = -* and c = *, and both must be above 0}}

cleanupTests
file delete -force $scratch
