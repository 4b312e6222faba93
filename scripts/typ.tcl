#!/usr/bin/env tclsh
# make typ: the whole channel at the typical corner

source [file join [file dirname [info script]] setting.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv range code
set quiet [expr {[llength $argv] > 2 ? [lindex $argv 2] : 0}]
if {[catch {setting::parse $range $code $quiet} channel]} {
    puts stderr "make typ: $channel"
    exit 2
}

# checked first, because ngspice without gnuplot ends the run with no plot and no reason
if {[auto_execok gnuplot] eq ""} {
    puts stderr "make typ: gnuplot is not installed (Debian package gnuplot-nox), and the response plot needs it"
    exit 1
}

set folder [file join $root build typ]
file mkdir $folder
set template [open [file join $root scripts typ.sp.in]]
set deck [string map [list \
        @ROOT@ $root \
        @MODELS@ [setting::models tt] \
        @RANGE@ [dict get $channel range] \
        @CODE@ [dict get $channel code] \
        @RANGE_H@ [dict get $channel range_h] \
        @QUIET@ [dict get $channel quiet_h] \
        @TARGET@ [dict get $channel target_hz]] [read $template]]
close $template
set handle [open [file join $folder typ.sp] w]
puts -nonewline $handle $deck
close $handle

cd $folder
if {[catch {exec ngspice -b typ.sp > typ.log 2>@1} message]} {
    puts stderr "make typ: ngspice failed ($message), see [file join $folder typ.log]"
    exit 1
}

# every figure must be in the log, or the run failed
set log [open typ.log]
set text [read $log]
close $log
set mode [expr {[dict get $channel quiet_h] ? "quiet high" : "quiet low"}]
puts "khaki-band, range [dict get $channel range] code [dict get $channel code], $mode, tt 1.8 V 27 C, schematic"
set missing 0
foreach {name unit} {f0_hz Hz peak_gain_db dB vn_in_uv uV swing_vpp V thd_db dB} {
    if {[regexp -line "^typ $name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
        puts [format "  %-14s %12.4g %s" $name $value $unit]
    } else {
        puts stderr "make typ: no $name in [file join $folder typ.log]"
        set missing 1
    }
}
if {![file exists response.png]} {
    puts stderr "make typ: no response plot, see [file join $folder typ.log]"
    set missing 1
}
if {$missing} {
    exit 1
}
puts "  response plot  [file join $folder response.png]"
