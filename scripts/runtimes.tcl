#!/usr/bin/env tclsh
# the run time of every testbench run and fault of the last signoff runs, from their run folders

package require json
source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval runtimes {
    variable order {tt ss_cold ff_hot}
}

# signoff writes NAME.log.cmd as it starts a tool and NAME.log as the tool ends
proc runtimes::span {folder stem} {
    set start [file join $folder $stem.log.cmd]
    set end [file join $folder $stem.log]
    foreach path [list $start $end] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    set seconds [expr {[file mtime $end] - [file mtime $start]}]
    if {$seconds < 0} {
        error "$end is older than $start"
    }
    return $seconds
}

# every folder below spec that holds a run, as bench, corner, the rest of its path and seconds
proc runtimes::runs {spec} {
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set found {}
    set pending [list $spec]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        # a deck runs as run.log, a command bench as command.log
        set stems {}
        foreach stem {run command} {
            if {[file isfile [file join $folder $stem.log.cmd]]} {
                lappend stems $stem
            }
        }
        if {[llength $stems]} {
            set parts [file split [string range $folder [string length $spec]+1 end]]
            if {[llength $parts] < 2} {
                error "$folder is not a run of a bench at a corner"
            }
            # a mismatch sample runs in CORNER_sample_N
            set corner [lindex $parts 1]
            set sample {}
            regexp {^(.+)_sample_(\d+)$} $corner -> corner sample
            lappend found [list [lindex $parts 0] $corner $sample [span $folder [lindex $stems 0]]]
            continue
        }
        lappend pending {*}[lsort [glob -nocomplain -types d -directory $folder *]]
    }
    return $found
}

# from the fault's patch to the end of its rerun, and the rerun's own testbench runs
proc runtimes::fault {folder} {
    set first [file join $folder patch.log.cmd]
    set last [file join $folder run.log]
    foreach path [list $first $last] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    set seconds [expr {[file mtime $last] - [file mtime $first]}]
    set inner [file join $folder run spec]
    set runs [expr {[file isdirectory $inner] ? [runs $inner] : {}}]
    return [list $seconds $runs]
}

# one configuration's folder: its verdict, testbench runs and faults
proc runtimes::configuration {folder} {
    set path [file join $folder report.json]
    set report [json::json2dict [text::load $path]]
    foreach key {name verdict checks} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    set spec [file join $folder spec]
    set runs [expr {[file isdirectory $spec] ? [runs $spec] : {}}]
    set faults {}
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
        lappend faults [file tail $fault] [runtimes::fault $fault]
    }
    return [dict create name [dict get $report name] verdict [dict get $report verdict] \
        stamp [file mtime $path] runs $runs faults $faults]
}

# seconds by bench and corner, samples added up
proc runtimes::tally {runs} {
    set table {}
    foreach run $runs {
        lassign $run bench corner sample seconds
        set total $seconds
        set count 1
        if {[dict exists $table $bench $corner]} {
            lassign [dict get $table $bench $corner] before runs
            incr total $before
            incr count $runs
        }
        dict set table $bench $corner [list $total $count]
    }
    return $table
}

proc runtimes::corners {configurations} {
    variable order
    set seen {}
    foreach configuration $configurations {
        foreach run [dict get $configuration runs] {
            dict set seen [lindex $run 1] 1
        }
        foreach {name fault} [dict get $configuration faults] {
            foreach run [lindex $fault 1] {
                dict set seen [lindex $run 1] 1
            }
        }
    }
    set corners {}
    foreach corner $order {
        if {[dict exists $seen $corner]} {
            lappend corners $corner
        }
    }
    foreach corner [lsort [dict keys $seen]] {
        if {$corner ni $order} {
            lappend corners $corner
        }
    }
    return $corners
}

proc runtimes::cells {entry corners} {
    set cells {}
    set sum 0
    foreach corner $corners {
        if {![dict exists $entry $corner]} {
            lappend cells {}
            continue
        }
        lassign [dict get $entry $corner] seconds count
        lappend cells [expr {$count > 1 ? "$seconds ($count runs)" : $seconds}]
        incr sum $seconds
    }
    return [list $cells $sum]
}

# the markdown table and its totals
proc runtimes::report {configurations goal} {
    set corners [corners $configurations]
    set rule [string repeat |--- [expr {[llength $corners] + 3}]]
    append text "| Configuration | Testbench or fault | [join $corners { | }] | Sum |\n$rule|\n"
    set benches 0
    set faults 0
    foreach configuration $configurations {
        set name [dict get $configuration name]
        set tally [tally [dict get $configuration runs]]
        foreach bench [lsort [dict keys $tally]] {
            lassign [cells [dict get $tally $bench] $corners] row sum
            append text "| $name | $bench | [join $row { | }] | $sum |\n"
            incr benches $sum
        }
        foreach {fault entry} [dict get $configuration faults] {
            lassign $entry seconds runs
            set inner [tally $runs]
            set row [lrepeat [llength $corners] {}]
            foreach bench [dict keys $inner] {
                lassign [cells [dict get $inner $bench] $corners] row
            }
            append text "| $name | fault $fault | [join $row { | }] | $seconds |\n"
            incr faults $seconds
        }
    }
    set total [expr {$benches + $faults}]
    append text "\nTestbench runs $benches s, faults $faults s, together $total s"
    append text " against a goal of $goal s. On two cores the runs need at least [expr {($total + 1) / 2}] s.\n"
    return $text
}

proc runtimes::heading {configurations} {
    set lines {}
    foreach configuration $configurations {
        set stamp [clock format [dict get $configuration stamp] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
        lappend lines "| [dict get $configuration name] | $stamp | SIGNOFF [dict get $configuration verdict] |"
    }
    return "| Configuration | Report written | Verdict |\n|---|---|---|\n[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    # every configuration under signoff/, as make test runs them
    set names {}
    foreach path [lsort [glob -directory [file join $root signoff] *.toml]] {
        if {![string match *.limits.toml $path]} {
            lappend names [file rootname [file tail $path]]
        }
    }
    set configurations [lmap name $names {runtimes::configuration [file join $root build signoff $name]}]
    set commit [exec git -C $root describe --always --dirty]
    append text "<!-- generated by scripts/runtimes.tcl from the run folders under build/signoff; do not edit by hand -->\n\n"
    append text "# Sign-off run time\n\n"
    append text "Seconds of each testbench run and fault in the last `signoff run` of each configuration,\n"
    append text "from the tree of commit $commit, read from the start and end of each run's log.\n"
    append text "Runs of several mismatch samples are added up, and a fault's sum runs from its patch to\n"
    append text "the end of its rerun.\n\n"
    append text [runtimes::heading $configurations] \n
    append text [runtimes::report $configurations 13000]
    text::save [file join $root doc runtimes.md] $text
    puts -nonewline $text
}
