set cell bias_dac
source [file join [file dirname [info script]] devices.tcl]

# unit counts, as in ip/bias_dac.sp
# pfet units of w=2 l=8: the reference diode, the binary legs and the fixed taps
set mirror {ref 120 bin0 2 bin1 4 bin2 8 bin3 16}
set taps {btap 6 dtap 4 vtop 4 vraw 4 off 1}
# nfet units of w=1 l=4: the offset's diode and sink, the buffer tap's diode and sinks, the gate bias stack
set sinks {offdiode 5 offsink 1 bdiode 1 bsink 20 vgate 28}
# MIM units of 30 um, one per filter capacitor unit
set caps {vref 4 vref1 16 vref2 4}

# unit sizes in um, w and l or a capacitor's side
array set size {unit {2 8} switch {0.42 2} sink {1 4} diode {13 17} res {1 20} buf {1 1} off {0.42 1} cap 30}

# row width on each side and metal 2 track pitch in um
set width {-1 200 1 160}
set trackpitch 1.0
set ports {iref code0 code1 code2 code3 watch idac vref vref1 vref2 vraw vbuf vgate vdet vdd vss}

# filter capacitors on the left, one array in common centroid in a ring of dummies
set side -1
set units {}
dict for {net count} $caps {lappend units {*}[units $count $net $net vss]}
array_of $size(cap) $units

# reference diode and binary legs on the right, one array in common centroid
set side 1
set units {}
dict for {leg count} $mirror {
    lappend units {*}[units $count $leg [expr {$leg eq "ref" ? "iref" : $leg}] iref vdd vdd]
}
block [mos pfet {*}$size(unit)] vdd $units

# fixed taps, each under its four code switches, the binary legs' switches and the detector's watch switch
# The switch row is padded with dummies so that each tap's switches start over the tap.
set tapped {btap btap dtap dtapon vtop vtop vraw vraw off offtap}
set tapinfo [mos pfet {*}$size(unit)]
set swinfo [mos nfet {*}$size(switch)]
set units [list [lrepeat 4 vdd]]
set switches [list [lrepeat 4 vss]]
for {set k 0} {$k < 4} {incr k} {lappend switches [list bin$k code$k idac vss]}
dict for {tap count} $taps {
    while {[llength $switches] * [dict get $swinfo pitch] < [llength $units] * [dict get $tapinfo pitch]} {
        lappend switches [lrepeat 4 vss]
    }
    lappend units {*}[lrepeat $count [list ${tap}sw iref vdd vdd]]
    for {set k 0} {$k < 4} {incr k} {lappend switches [list ${tap}sw code$k [dict get $tapped $tap] vss]}
    if {$tap eq "dtap"} {lappend switches {dtapon watch vdet vss}}
}
lappend rows [list $side $tapinfo [lappend units [lrepeat 4 vdd]]] [list $side $swinfo [lappend switches [lrepeat 4 vss]]]

# nfet units: offset diode and sink, buffer tap diode and sinks, gate bias stack on the vref diode
set units [concat [units [dict get $sinks offdiode] od offtap offtap vss vss] [units [dict get $sinks offsink] os idac offtap vss vss] \
    [units [dict get $sinks bdiode] bd btap btap vss vss] [units [dict get $sinks bsink] bs vbuf btap vss vss] \
    [units [dict get $sinks vgate] vg vtop vtop vraw vss]]
block [mos nfet {*}$size(sink)] vss $units

# the vref diode alone, and the three pseudo-resistors side by side
lappend rows [list $side [mos nfet {*}$size(diode)] {{vraw vraw vss vss}}]
block [mos nfet {*}$size(res)] vss {{r vraw vtop vref vss} {r vraw vtop vref1 vss} {r vraw vtop vref2 vss}}

# buffer diode and the pull-up chains that hold vbuf and vgate at vdd at code 0
block [mos pfet {*}$size(buf)] vdd [units 2 b vbuf vbuf vdd vdd]
set units {}
foreach net {vbuf vgate} {
    foreach d [list ${net}0 ${net}1 ${net}2 $net] g {code0 code1 code2 code3} s [list vdd ${net}0 ${net}1 ${net}2] {
        lappend units [list $d $g $s vdd]
    }
}
lappend rows [list $side [mos pfet {*}$size(off)] [list [lrepeat 4 vdd] {*}$units [lrepeat 4 vdd]]]

draw
quit -noprompt
