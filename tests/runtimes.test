package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts runtimes.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases runtimes]

# a run folder whose command line and log are the given seconds apart
proc place {folder seconds {stem run}} {
    file mkdir $folder
    set start 1790000000
    text::save [file join $folder $stem.log.cmd] "ngspice -b run.sp\n"
    text::save [file join $folder $stem.log] "done\n"
    file mtime [file join $folder $stem.log.cmd] $start
    file mtime [file join $folder $stem.log] [expr {$start + $seconds}]
}

proc configuration {report} {
    set folder [makeDirectory run[incr ::made]]
    file copy -force [file join $::cases $report] [file join $folder report.json]
    return $folder
}

test span-known {a run is the time from its command line to the end of its log} -body {
    set folder [makeDirectory span]
    place $folder 125
    runtimes::span $folder run
} -result 125

test span-no-log {a run without its log stops} -body {
    set folder [makeDirectory nolog]
    place $folder 10
    file delete [file join $folder run.log]
    runtimes::span $folder run
} -returnCodes error -match glob -result {no file *run.log}

test span-reversed {a log older than its command line stops} -body {
    set folder [makeDirectory reversed]
    place $folder -30
    runtimes::span $folder run
} -returnCodes error -match glob -result {*is older than*}

test corners-order {tt leads, then the other corners, and each keeps its own figure} -body {
    set folder [configuration report.json]
    place [file join $folder spec thd ss_cold] 300
    place [file join $folder spec thd tt] 200
    place [file join $folder spec thd ff_hot] 50
    place [file join $folder spec noise tt] 7
    set text [runtimes::report [list [runtimes::configuration $folder]] 13000]
    list [regexp {\| ff_hot \| Sum \|} $text] [regexp {\| tt \| ss_cold \|} $text] \
        [regexp {\| thd \| 200 \| 300 \| 50 \| 550 \|} $text] [regexp {\| noise \| 7 \|  \|  \| 7 \|} $text] \
        [regexp {Testbench runs 557 s, faults 0 s, together 557 s} $text]
} -result {1 1 1 1 1}

test command-bench {a command bench is timed from its own log} -body {
    set folder [configuration report.json]
    place [file join $folder spec model tt] 394 command
    set text [runtimes::report [list [runtimes::configuration $folder]] 13000]
    regexp {\| model \| 394 \| 394 \|} $text
} -result 1

test samples-added {mismatch samples of one corner add up, with their count} -body {
    set folder [configuration report.json]
    place [file join $folder spec mismatch tt_sample_1] 40
    place [file join $folder spec mismatch tt_sample_2] 45
    place [file join $folder spec mismatch tt_sample_3] 20
    set text [runtimes::report [list [runtimes::configuration $folder]] 13000]
    regexp {\| mismatch \| 105 \(3 runs\) \| 105 \|} $text
} -result 1

test fault-span {a fault runs from its patch to the end of its rerun, its rerun's runs by corner} -body {
    set folder [configuration report.json]
    place [file join $folder spec f0map tt] 100
    set fault [file join $folder faults short_leg]
    place $fault 400 patch
    place $fault 900 run
    file mtime [file join $fault run.log] [expr {[file mtime [file join $fault patch.log.cmd]] + 900}]
    place [file join $fault run spec f0map ss_cold] 250
    set text [runtimes::report [list [runtimes::configuration $folder]] 1000]
    list [regexp {\| fault short_leg \|  \| 250 \| 900 \|} $text] \
        [regexp {together 1000 s against a goal of 1000 s\. On two cores the runs need at least 500 s} $text]
} -result {1 1}

test fault-no-run {a fault whose rerun left no log stops} -body {
    set folder [configuration report.json]
    place [file join $folder faults open_servo] 10 patch
    runtimes::configuration $folder
} -returnCodes error -match glob -result {no file *open_servo/run.log}

test report-no-verdict {a report without a verdict stops} -body {
    runtimes::configuration [configuration noverdict.json]
} -returnCodes error -match glob -result {*has no verdict}

test report-garbled {a report that is not JSON stops} -body {
    runtimes::configuration [configuration garbled.json]
} -returnCodes error -match glob -result {*expecting*}

test report-missing {a folder without a report stops} -body {
    runtimes::configuration [makeDirectory empty]
} -returnCodes error -match glob -result {no file *report.json}

test runs-shallow {a run directly under a bench, with no corner, stops} -body {
    set folder [configuration report.json]
    place [file join $folder spec dac] 5
    runtimes::configuration $folder
} -returnCodes error -match glob -result {*is not a run of a bench at a corner}

cleanupTests
