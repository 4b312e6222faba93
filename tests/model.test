package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model generate.tcl]
set cases [file join $root tests cases model]

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khaki-band-model-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# a response of two sections on a log sweep, as {frequency real imaginary ...}
proc sweep {sections gains first last count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set frequency [expr {$first * (double($last) / $first) ** ($index / double($count - 1))}]
        lappend points $frequency {*}[sections::response $sections $gains $frequency]
    }
    return $points
}

proc near {value expected} {
    expr {abs($value / $expected - 1) < 1e-3}
}

# both sections keep tau_l/tau_h at 1.5, so the split of the fit gives them back
set lower {tau_l 2.4e-4 tau_h 1.6e-4 tau_b 3.0e-4 tau_f -3.0e-5}
set upper {tau_l 1.2e-4 tau_h 0.8e-4 tau_b 1.1e-4 tau_f 0.0}

test sections-known {two sections come back within 0.1%, the lower natural frequency first} -body {
    set found [sections::fit [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 120] {10 9}]
    set checks {}
    foreach index {1 2} truth [list $lower $upper] {
        foreach name {tau_l tau_h tau_b} {
            lappend checks [near [dict get $found $index $name] [dict get $truth $name]]
        }
    }
    lappend checks [near [dict get $found 1 tau_f] -3.0e-5] [expr {abs([dict get $found 2 tau_f]) < 1e-12}]
    lappend checks [expr {[dict get $found worst] < 1e-6}]
} -result {1 1 1 1 1 1 1 1 1}

test sections-order {the same sections given the other way round come back in the same order} -body {
    set zero [dict replace $lower tau_f 0.0]
    set found [sections::fit [sweep [dict create 1 $upper 2 $zero] {10 9} 300 3000 120] {10 9}]
    list [near [dict get $found 1 tau_l] 2.4e-4] [near [dict get $found 1 tau_h] 1.6e-4] \
        [near [dict get $found 2 tau_l] 1.2e-4] [near [dict get $found 2 tau_b] 1.1e-4]
} -result {1 1 1 1}

test sections-zero-sign {a feedthrough zero of either sign keeps its sign} -body {
    set found [sections::fit [sweep [dict create 1 [dict replace $lower tau_f 2.0e-5] 2 $upper] {10 9} \
        300 3000 120] {10 9}]
    near [dict get $found 1 tau_f] 2.0e-5
} -result 1

test sections-gains {twice the gain halves tau_l and doubles tau_h for the same response} -body {
    set data [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 120]
    set found [sections::fit $data {20 9}]
    set first [dict get $found 1]
    list [near [dict get $first tau_l] [expr {2.4e-4 / sqrt(2)}]] [near [dict get $first tau_h] [expr {1.6e-4 * sqrt(2)}]] \
        [near [dict get $first tau_b] 3.0e-4]
} -result {1 1 1}

test sections-inverted {a response of the wrong sign is no band-pass of two inverting stages} -body {
    set data {}
    foreach {frequency real imaginary} [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 60] {
        lappend data $frequency [expr {-$real}] [expr {-$imaginary}]
    }
    sections::fit $data {10 9}
} -returnCodes error -match glob -result {the response is no band-pass of two inverting stages*}

test sections-short {fewer than 10 points stop} -body {
    sections::fit [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 9] {10 9}
} -returnCodes error -match glob -result {a section fit needs at least 10 points*}

test sections-falling {frequencies that do not rise stop} -body {
    set data [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 20]
    lset data 30 [lindex $data 27]
    sections::fit $data {10 9}
} -returnCodes error -match glob -result {frequencies must rise*}

test sections-garbled {a word that is no number stops} -body {
    set data [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 20]
    lset data 4 nan
    sections::fit $data {10 9}
} -returnCodes error -result {not a number: 'nan'}

test sections-one-gain {a single gain stops} -body {
    sections::fit [sweep [dict create 1 $lower 2 $upper] {10 9} 300 3000 20] {10}
} -returnCodes error -match glob -result {two positive stage gains are needed*}

test roots-known {a quartic with roots -1, -2 and -1 +/- 2j} -body {
    # (1 + x)(1 + x/2)(1 + 0.4x + 0.2x^2)
    lsort [lmap pair [sections::roots 1.9 1.3 0.5 0.1] {format {%.6f %.6f} {*}$pair}]
} -result {{-1.000000 -2.000000} {-1.000000 0.000000} {-1.000000 2.000000} {-2.000000 0.000000}}

test quadratics-order {a quartic splits into its two quadratics, the lower natural frequency first} -body {
    # (1 + 0.5x + 0.25x^2)(1 + 0.4x + x^2)
    lmap pair [sections::quadratics 0.9 1.45 0.6 0.25] {format {%.6f %.6f} {*}$pair}
} -result {{0.400000 1.000000} {0.500000 0.250000}}

test fields-dac {the figures of each code are read by code} -body {
    set log [text::load [file join $cases dac.log]]
    set found [model::fields $log dac 2]
    list [dict keys $found] [dict get $found 8 idac] [dict get $found 2 vidac] \
        [dict get [model::fields $log pin 1] {} iref_resistance] [dict get [model::fields $log source 2] 0 capacitance]
} -result {{2 8} 6.64321E-09 0.299212 1.03099E+06 7.30775E-12}

test fields-failed-measure {a measure that failed leaves a name without its number and stops} -body {
    model::fields [text::load [file join $cases failed_measure.log]] core 3
} -returnCodes error -result {unreadable line 'core 0 8 f0  peak 37.0496'}

test fields-split {a line cut short stops} -body {
    model::fields [text::load [file join $cases split.log]] dac 2
} -returnCodes error -result {unreadable line 'dac 8 idac 6.64321E-09 vidac'}

test fields-nan {a figure of nan stops} -body {
    model::fields [text::load [file join $cases nan.log]] dac 2
} -returnCodes error -result {no number for idac in 'dac 8 idac nan vidac 0.354229'}

test fields-brace {a stray brace in a line is read as a word, and the line still stops} -body {
    model::fields [text::load [file join $cases brace.log]] dac 2
} -returnCodes error -match glob -result {no number for note in 'dac 8 idac 6.6E-09 vidac 0.35 note ?unbalanced'}

test columns-wrdata {complex columns of a wrdata file, after its header line} -body {
    set data [model::columns [file join $cases sections] {stage1 stage2}]
    list [lrange [dict get $data stage1] 0 2] [lrange [dict get $data stage2] 3 5]
} -result {{3.3333333333e+02 -1.6420261224e+00 -3.6095489736e+00} {3.3487278453e+02 -7.5050785227e-01 -2.6588290418e+00}}

test fields-merge {lines of the same tag and key add their words} -body {
    model::fields "pin out_resistance 38063.5\npin trickle_resistance 671367" pin 1
} -result {{} {out_resistance 38063.5 trickle_resistance 671367}}

test buffer-known {the buffer's level and resistance with sample high and low} -body {
    set found [model::buffer [text::load [file join $cases buffer.log]]]
    list [dict get $found out_dc] [format %.5f [dict get $found trickle_offset]] \
        [dict get $found out_resistance] [dict get $found trickle_resistance]
} -result {1.20459 0.18100 38063.5 671367}

test buffer-no-trickle {a run without its sample-low line stops} -body {
    model::buffer [text::load [file join $cases buffer_no_trickle.log]]
} -returnCodes error -result {no 'trickle' line}

test buffer-split {a sample-low line cut short stops} -body {
    model::buffer [text::load [file join $cases buffer_split.log]]
} -returnCodes error -result {unreadable line 'trickle vo2 0.363403 out'}

test buffer-vgate {vgate away from vbuf with sample high stops} -body {
    model::buffer [text::load [file join $cases buffer_vgate.log]]
} -returnCodes error -result {vgate is 834.7 mV off vbuf with sample high}

test off-known {out's level and resistance at code 0, after gmin stepping} -body {
    model::powered_down [text::load [file join $cases off.log]]
} -result {out_off 0.391209 off_resistance 3.85461E+08}

test off-transient {an operating point found by a transient stops} -body {
    model::powered_down [text::load [file join $cases off_transient.log]]
} -returnCodes error -result {the operating point at code 0 did not converge ('Transient op' in the log)}

test off-no-resistance {a run without its resistance line stops} -body {
    model::powered_down [text::load [file join $cases off_no_resistance.log]]
} -returnCodes error -result {no 'pin' line}

test core-map {f0 and peak of every code of both ranges and of quiet mode} -body {
    set core [model::core_map [text::load [file join $cases core.log]]]
    list [dict size $core] [dict get $core {l 8} f0] [dict get $core {h 15} peak] [dict get $core {q 8} f0] \
        [dict get $core {q 2} peak]
} -result {42 1075.03 37.308 1091.51 37.2835}

test core-map-no-quiet {a core run without its quiet sweeps stops} -body {
    model::core_map [text::load [file join $cases core_no_quiet.log]]
} -returnCodes error -result {no c4_core figures for range L in quiet mode code 2}

test core-map-quiet-garbled {a quiet sweep whose measure failed stops} -body {
    model::core_map [text::load [file join $cases core_quiet_garbled.log]]
} -returnCodes error -result {unreadable line 'core q 8 f0  peak 38.334'}

test runs-quiet {the core runs sweep quiet mode in range L with quiet high, and leave quiet low} -body {
    set currents {}
    foreach code $model::codes {
        dict set currents $code [expr {$code * 1e-9}]
    }
    set lines [split [model::runs $currents 1.8] \n]
    set first [lsearch -glob $lines {echo "core q 2 *}]
    set settings [lsearch -all -inline -glob [lrange $lines 0 $first] {alter v*}]
    list [lrange $settings end-1 end] [expr {[lsearch -exact $lines {wrdata sections_q stage1 stage2 follower input}] > $first}] \
        [lindex $lines end-1]
} -result {{{alter vrange dc = 0.0} {alter vquiet dc = 1.8}} 1 {alter vquiet dc = 0}}

test compared-modes {the agreement figures of both quiet levels} -body {
    set found [model::compared [text::load [file join $cases agreement.log]]]
    list [dict get $found 0 f0_channel] [dict get $found 0 f0_model] [dict get $found 1 f0_channel] [dict get $found 1 f0_model]
} -result {1074.84 1074.26 1091.39 1090.57}

test compared-no-quiet {an agreement run without its quiet-high line stops} -body {
    model::compared [text::load [file join $cases agreement_no_quiet.log]]
} -returnCodes error -result {no agreement figures with quiet high}

test compared-quiet-garbled {a quiet-high model f0 of nan stops} -body {
    model::compared [text::load [file join $cases agreement_quiet_garbled.log]]
} -returnCodes error -match glob -result {no number for f0_model in 'agreement 1 *'}

# the block runs of one corner, with each mode's sections written as the core run writes them
proc sections_file {path sections gains target capacitance} {
    set lines [list " frequency stage1 stage1 stage2 stage2 follower follower input input"]
    foreach {frequency real imaginary} [sweep $sections $gains [expr {$target / 10.0}] [expr {$target * 10.0}] 401] {
        set current [expr {2 * acos(-1) * $frequency * $capacitance}]
        lappend lines [format " %.10e %.10e %.10e 1 0 0.97 0 0 %.10e" $frequency $real $imaginary $current]
    }
    text::save $path [join $lines \n]\n
}

proc card_runs {} {
    set core {}
    foreach {mode scale} {l 1 h 8 q 1.015} {
        foreach code $model::codes {
            dict set core [list $mode $code] [dict create f0 [expr {$code * 125.0 * $scale}] peak 37.0]
        }
    }
    return [dict create core $core dac {8 {iref 1.03839 irefdc 5E-08}} pin {iref_resistance 1.031E+06} \
        output {out_dc 1.2 out_resistance 38046.2 trickle_offset 0.181 trickle_resistance 671085 \
            out_off 0.391 off_resistance 3.85E+08}]
}

proc scaled {sections factor} {
    dict map {index section} $sections {
        dict map {name value} $section {expr {$value * $factor}}
    }
}

set quiet_sections [scaled [dict create 1 $lower 2 $upper] 1.1]

test card-quiet {the card carries the quiet map, the quiet sections and the quiet input capacitance} -setup {
    set folder [makeDirectory card]
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 1.8
    sections_file [file join $folder sections_l] [dict create 1 $lower 2 $upper] {10 9} 1000 30e-12
    sections_file [file join $folder sections_h] [scaled [dict create 1 $lower 2 $upper] 0.125] {10 9} 8000 30e-12
    sections_file [file join $folder sections_q] $quiet_sections {10 9} 1000 33e-12
} -body {
    lassign [model::card $folder [card_runs]] text notes
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set words $name $value
        }
    }
    list [near [dict get $words f0_q8] 1015] [dict get $words f0_l8] [near [dict get $words tau_l1_q] [dict get $quiet_sections 1 tau_l]] \
        [near [dict get $words tau_h2_q] [dict get $quiet_sections 2 tau_h]] [near [dict get $words tau_f1_q] [dict get $quiet_sections 1 tau_f]] \
        [near [dict get $words tau_l1_l] 2.4e-4] [near [dict get $words in_capacitance_q] 33e-12] \
        [near [dict get $words in_capacitance] 30e-12] [lindex $notes 2]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
    removeDirectory card
} -result {1 1000.0 1 1 1 1 1 1 {range L in quiet mode sections against c4_core at code 8, worst 0.00%}}

test card-no-quiet-sections {a core run that wrote no quiet sections stops} -setup {
    set folder [makeDirectory card]
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 1.8
    sections_file [file join $folder sections_l] [dict create 1 $lower 2 $upper] {10 9} 1000 30e-12
    sections_file [file join $folder sections_h] [scaled [dict create 1 $lower 2 $upper] 0.125] {10 9} 8000 30e-12
} -body {
    model::card $folder [card_runs]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
    removeDirectory card
} -returnCodes error -match glob -result {no file *sections_q}

test compile-model {the model compiles into the folder given} -setup {
    set folder [makeDirectory model]
} -body {
    file tail [model::compile [file join $root model khaki_band.va] $folder]
} -cleanup {
    removeDirectory model
} -result khaki_band.osdi

test compile-broken {a model openvaf refuses stops, and leaves no library} -setup {
    set folder [makeDirectory compile]
} -body {
    set status [catch {model::compile [file join $cases broken.va] $folder} message]
    list $status [string match {openvaf could not compile*} $message] [file exists [file join $folder broken.osdi]]
} -cleanup {
    removeDirectory compile
} -result {1 1 0}

test generator-no-corner {without a corner from signoff the generator stops with status 1} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $root model generate.tcl] 2>@1} message]
    array set ::env $saved
    list $status [string match {*SIGNOFF_HEADER is not set*} $message]
} -result {1 1}

cleanupTests
file delete -force $scratch
