# channel setting from the make variables RANGE, CODE and QUIET

namespace eval setting {}

proc setting::parse {range code {quiet 0}} {
    if {$range ni {L H}} {
        error "RANGE must be L or H, not '$range'"
    }
    if {![regexp {^[0-9]{1,2}$} $code] || [scan $code %d] < 2 || [scan $code %d] > 15} {
        error "CODE must be a whole number from 2 to 15, not '$code'"
    }
    if {$quiet ni {0 1}} {
        error "QUIET must be 0 or 1, not '$quiet'"
    }
    if {$quiet && $range eq "H"} {
        error "QUIET=1 needs RANGE=L, because quiet is a range-L pin"
    }
    set code [scan $code %d]
    set high [expr {$range eq "H"}]
    set target [expr {$code * ($high ? 1000.0 : 125.0)}]
    return [dict create range $range code $code range_h $high quiet_h $quiet target_hz $target]
}

proc setting::models {process} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $kit]} {
        error "no SKY130 models at $kit"
    }
    set corners {tt {nom res_typical__cap_typical} ss {high res_high__cap_high} ff {low res_low__cap_low}}
    if {![dict exists $corners $process]} {
        error "no process corner '$process' (tt, ss or ff)"
    }
    lassign [dict get $corners $process] corner rescap
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list \
            continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$corner.spice \
            continuous/parameters_cap_$corner.spice \
            continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    return [join $lines \n]
}
