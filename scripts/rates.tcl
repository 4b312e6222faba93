#!/usr/bin/env tclsh
# make rates: supply current of the whole channel against sample rate, with sample pulsed

source [file join [file dirname [file normalize [info script]]] setting.tcl]
source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval rates {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rates {0.5 1 2 4 8 16}
    variable lead_us 20

    # the rate of the sync testbenches, for the run with sample tied high
    variable tied 4

    # a finite number as written, so nan and inf are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc rates::deck {} {
    variable root
    variable rates
    variable lead_us
    variable tied
    return [string map [list \
            @ROOT@ $root \
            @MODELS@ [setting::models tt] \
            @LEAD@ ${lead_us}u \
            @RATES@ [join $rates] \
            @TIED@ $tied] [text::load [file join $root scripts rates.sp.in]]]
}

# current of every rate and of the tied run, in uA, from the ngspice log
proc rates::parse {path} {
    variable rates
    variable number
    set text [text::load $path]
    set found {}
    foreach rate $rates {
        set lines [regexp -all -inline -line "^rate [string map {. \\.} $rate] ksps: idd_ua = (.*)\$" $text]
        if {[llength $lines] == 0} {
            error "$path gives no current at $rate kS/s"
        }
        if {[llength $lines] > 2} {
            error "$path gives more than one current at $rate kS/s"
        }
        set value [string trim [lindex $lines 1]]
        if {![regexp $number $value]} {
            error "$path gives '$value' as the current at $rate kS/s"
        }
        dict set found $rate $value
    }
    if {![regexp -line {^tied high: idd_ua = (.*)$} $text -> value]} {
        error "$path gives no current with sample tied high"
    }
    set value [string trim $value]
    if {![regexp $number $value]} {
        error "$path gives '$value' as the current with sample tied high"
    }
    dict set found tied $value
    return $found
}

proc rates::table {found} {
    variable rates
    variable lead_us
    variable tied
    set lines [list \
            "# make rates (scripts/rates.tcl): the whole channel at tt, 1.8 V and 27 C, schematic core" \
            "# range L code 8, input idle, sample raised $lead_us us ahead of each 2 us acquisition" \
            "# supply current over four whole periods after two, reference current excluded" \
            "# rate (kS/s) and current (uA), then the current with sample tied high at $tied kS/s"]
    foreach rate $rates {
        lappend lines [format "%-5s %.4f" $rate [dict get $found $rate]]
    }
    lappend lines [format "%-5s %.4f" tied [dict get $found tied]]
    return [join $lines \n]\n
}

proc rates::main {} {
    variable root
    set folder [file join $root build rates]
    file mkdir $folder

    # a failed run leaves no table behind for make to take as current
    file delete [file join $folder rates.txt]

    text::save [file join $folder rates.sp] [deck]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b rates.sp > rates.log 2> rates.err} message]
    cd $here
    if {$failed} {
        error "ngspice failed ($message), see [file join $folder rates.log]"
    }

    set table [table [parse [file join $folder rates.log]]]
    text::save [file join $folder rates.txt] $table
    puts -nonewline $table
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rates::main} message]} {
        puts stderr "make rates: $message"
        exit 1
    }
}
