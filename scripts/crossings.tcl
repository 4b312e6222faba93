#!/usr/bin/env tclsh
# make crossings: the shortest testbench of every block at the crossings of the specification's ranges

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossings/khaki_band.toml
set benches {f0map f0quiet stability current noise thd settle}
set corners {ff_hot_1v62 ss_cold_1v98 ss_cold_rc_low ff_hot_rc_high}

set folder [file join build crossings]
file delete -force $folder
file mkdir [file join $folder logs]

# one testbench at a time, because every run of a bench empties its folder
set summary {}
set broken 0
foreach corner $corners {
    foreach bench $benches {
        set log [file join $folder logs $corner.$bench.log]
        set start [clock seconds]
        set status [catch {exec signoff sim $config $bench --corner $corner > $log 2>@1}]
        set text [read [set handle [open $log]]][close $handle]
        set rows [regexp -all -inline -line {^row .*$} $text]
        set seconds [expr {[clock seconds] - $start}]
        # signoff sim also exits non-zero when a row is missed, so only a run without rows is broken
        if {![llength $rows]} {
            lappend summary "$corner $bench: no figures (signoff sim exit $status), see $log"
            incr broken
        }
        foreach row $rows {
            lappend summary "$corner $bench: $row"
        }
        puts stderr "$corner $bench done in $seconds s"
    }
}

set handle [open [file join $folder summary.txt] w]
puts $handle [join $summary \n]
close $handle
puts [join $summary \n]
if {$broken} {
    puts stderr "make crossings: $broken runs gave no figures"
    exit 1
}
