set cell buffer
source [file join [file dirname [info script]] devices.tcl]

# unit counts, as in ip/buffer.sp
set count {trickle 2 gated 59 decouple 4}

# unit sizes in um, w and l or a capacitor's side
array set size {unit {1 1} follow {6 0.25} pass {2 0.15} hold {1 0.15} decouple 22.2}

set width {-1 44 1 52}
set trackpitch 1.4
set ports {in out vbuf vgate sample vdd vss}

# At l = 0.15 the via pads of drain and source would stand 0.08 um apart, so their pins move
# 0.06 um outwards, still on the contacts' metal 1.
proc apart {info} {
    dict set info pins [lmap pin [dict get $info pins] {
        lassign $pin x y layer direction net
        if {$net in {0 2}} {set x [expr {$x + ($x < 0 ? -0.06 : 0.06)}]}
        list $x $y $layer $direction $net
    }]
    return $info
}

# current source around the follower
# The follower's row goes between the halves of the source array, so the array's centroid
# falls on it. Its dummies and tap ring sit on out, the follower's own well.
set side -1
dict with count {}
block [mos pfet {*}$size(unit)] vdd [concat [units $trickle t out vbuf vdd vdd] [units $gated g out vgate vdd vdd]]
set half [expr {[llength $rows] / 2}]
block [mos pfet {*}$size(follow)] out {{f vss in out out}}
set rows [linsert [lrange $rows 0 end-1] $half [lindex $rows end]]

# sample switches
set side 1
block [apart [mos nfet {*}$size(pass)]] vss {{p vbuf sample vgate vss}}
block [apart [mos pfet {*}$size(hold)]] vdd {{h vgate sample vdd vdd}}

# bias decoupling in two rows
set across [expr {($decouple + 1) / 2}]
for {set i 0} {$i < $decouple} {incr i $across} {
    lappend rows [list $side [mim $size(decouple)] [lrepeat [expr {min($across, $decouple - $i)}] {vbuf vdd}]]
}

draw
quit -noprompt
