#!/usr/bin/env tclsh
# runs every tests/*.test and closes with one summary line

package require tcltest
namespace import ::tcltest::*

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $folder *.test]] {
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        puts $output
        puts "[file tail $file]: did not finish"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
