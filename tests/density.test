package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts density.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases density]

proc stage {name} {
    density::pairs [text::load [file join $::cases $name]] c4_stage1 xkhaki.xcore.xstage1
}

proc group {groups prefix} {
    foreach group $groups {
        if {[dict get $group prefix] eq $prefix} {
            return $group
        }
    }
    error "no group $prefix"
}

test pairs-every-group {every pair group of the stage is found, in the fixed order} -body {
    lmap group [stage stage.sp] {dict get $group prefix}
} -result {xinpl xinnl xinph xinnh xfbpl xfbnl xfbph xfbnh}

test pairs-parallel {parallel units are counted and w/l is that of one unit} -body {
    set group [group [stage stage.sp] xinpl]
    list [llength [dict get $group devices]] [dict get $group series] [dict get $group ratio] [dict get $group gate]
} -result {2 1 0.03 vref1}

test pairs-continuation {a continued instance line keeps its w and l} -body {
    dict get [group [stage stage.sp] xinnh] ratio
} -result 1.0

test pairs-stack {a series stack counts as one device of w/(n*l), probed at its first unit} -body {
    set group [group [stage stage.sp] xfbpl]
    list [dict get $group series] [dict get $group ratio] [dict get [lindex [dict get $group devices] 0] probe]
} -result {2 0.0125 xkhaki.xcore.xstage1.xfbpl_1.xunit_1}

test pairs-tail-left-out {tail devices are no pair devices} -body {
    llength [dict get [group [stage stage.sp] xfbph] devices]
} -result 1

test pairs-mixed-stack {a stack of unequal units stops} -body {
    stage mixed_stack.sp
} -returnCodes error -match glob -result {stack c4_stage1_stack mixes unit sizes*}

test pairs-missing-group {a stage without one of its pair groups stops} -body {
    stage no_group.sp
} -returnCodes error -result {c4_stage1 has no xfbnh_* devices}

test pairs-missing-stage {a file without the stage stops} -body {
    density::pairs ".subckt other a b\n.ends other\n" c4_stage1 xkhaki.xcore.xstage1
} -returnCodes error -result {no subcircuit c4_stage1}

# a log that prints every device of the case stage at L2
proc log {skip extra} {
    set lines [list "density L2 out = 1.2" $extra]
    foreach group [stage stage.sp] {
        foreach device [dict get $group devices] {
            if {[dict get $device name] ne $skip} {
                lappend lines "density L2 [dict get $device probe] = 3e-10"
            }
        }
    }
    return [join $lines \n]
}

test figures-read {every printed drain current is read back} -body {
    set found [density::figures [log {} {}] {L 2} [stage stage.sp]]
    dict get $found L2 xkhaki.xcore.xstage1.xinpl_2
} -result 3e-10

test figures-missing {a device that printed nothing stops} -body {
    density::figures [log xinnl_2 {}] {L 2} [stage stage.sp]
} -returnCodes error -result {no drain current of xkhaki.xcore.xstage1.xinnl_2 at L2}

test figures-transient-op {an operating point found by a transient stops} -body {
    density::figures [log {} {Note: Transient op started}] {L 2} [stage stage.sp]
} -returnCodes error -match glob -result {ngspice reported*Transient op started*}

test figures-no-op {a setting whose op left no output voltage stops} -body {
    density::figures [string map {{density L2 out = 1.2} {}} [log {} {}]] {L 2} [stage stage.sp]
} -returnCodes error -result {no operating point at L2}

test group-figure {density is the drain current in nA over w/l} -body {
    set group [group [stage stage.sp] xinpl]
    set current [dict create xkhaki.xcore.xstage1.xinpl_1 3e-10 xkhaki.xcore.xstage1.xinpl_2 6e-10]
    lmap value [density::group_figure $group $current] {format %.1f $value}
} -result {15.0 10.0 20.0}

cleanupTests
