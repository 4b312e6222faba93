set cell khaki_band
source [file join [file dirname [info script]] devices.tcl]
drc off

# block origins in um, the buffer mirrored so that its input faces the detector
set place {c4_core {606 283.3 {}} bias_dac {247 13.4 {}} buffer {542 192.83 h} detector {656 84.6 {}}}
set width 860
set ports {in out code0 code1 code2 code3 range sample quiet watch level0 level1 detect iref vdd vss}

# blocks
dict for {block at} $place {gds read build/layout/$block.gds}

# c4_core's bus lines, each found from its port label
# A change to the core's rows can reorder its bus lines, so their places are read, not assumed.
load c4_core
box values 0 0 0 0
set lines {}
foreach net {vdd vss range quiet vref vref2 idac vo2 in} {
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    dict set lines $net [expr {($x1 + $x2) / 400.0}]
    dict set heights $net [expr {($y1 + $y2) / 400.0}]
}

load $cell
dict for {block at} $place {
    lassign $at x y orientation
    box values 0 0 0 0
    getcell $block {*}$orientation child 0 0 parent [um $x] [um $y]
}

# a block's points in the macro's um
proc spots {block points} {
    lassign [dict get $::place $block] dx dy orientation
    set path {}
    foreach {x y} $points {
        lappend path [expr {$orientation eq "h" ? $dx - $x : $dx + $x}] [expr {$dy + $y}]
    }
    return $path
}

# straight wire through two centre points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# metal 4 path from a via on metal 3
proc trail {path} {
    via 3 {*}[lrange $path 0 1]
    foreach {x1 y1} [lrange $path 0 end-2] {x2 y2} [lrange $path 2 end] {wire m4 0.4 $x1 $y1 $x2 $y2}
}

# wire to the left or right edge, its pin kept for labelling
proc edge {name layer width x y side} {
    set half [expr {$width / 2.0}]
    set end [expr {$side < 0 ? $half : $::width - $half}]
    wire $layer $width $x $y $end $y
    dict set ::pins $name [list $layer $width $end $y]
}

# channel between the row and the core, tracks on metal 3 and supply straps on metal 5
# Each bus leaves its block on metal 4, so no track crosses another net's riser. vgate swings
# with every sample, so its track keeps 2.5 um from the others and has no strap over it.
set row 272.5
set tracks {vgate 274 vbuf 276.5 idac 277.5 vref 278.5 vref2 279.5 vref1 280.5}
set straps {vss 277.5 vdd 282.1}
set jogs {bias_dac,vss -1.2 bias_dac,vdd 1.2 buffer,vss -1.2 buffer,vdd 1.2}

# bus points in each block's own um, a core bus's with its jog on metal 4
# vref2 steps aside before it drops, to keep off vo2.
set risers {
    bias_dac {vss {1.5 231} vref1 {2.5 232} vref2 {3.5 233} vref {4.5 234} vdd {5.5 253.5} idac {17.5 172} vbuf {27.5 254.5} vgate {28.5 255.5}}
    buffer {vss {4.5 23} vbuf {3.5 54} vgate {2.5 21} vdd {1.5 55.5}}
    detector {vss {1.5 158.5} vdd {12.5 80}}
    c4_core {vref1 {-12.5 108.3} vdd {1.5 4.4} vss {6.5 77.6} vref {10.5 124.3} vref2 {18.5 44.2 25 44.2} idac {44.5 415.9}}
}
dict for {net points} [dict get $risers c4_core] {
    if {[dict exists $lines $net]} {
        dict set risers c4_core $net [lreplace $points 0 0 [dict get $lines $net]]
    }
}

set ends {}
dict for {block nets} $risers {
    dict for {net points} $nets {
        set path [spots $block $points]
        if {$block ne "c4_core"} {
            lassign $path x y
            wire m3 0.4 $x $y $x [expr {$row + 0.5}]
            set path [list $x [expr {$row + 0.5}]]
        }
        trail $path
        lassign [lrange $path end-1 end] x y
        set strap [dict exists $straps $net]
        set level [dict get [expr {$strap ? $straps : $tracks}] $net]
        wire m4 0.4 $x $y $x $level
        if {$strap} {
            set jog [expr {[dict exists $jogs $block,$net] ? [dict get $jogs $block,$net] : 0}]
            wire m4 0.4 $x $level [expr {$x + $jog}] $level
            via 4 [expr {$x + $jog}] $level
        } else {
            via 3 $x $level
            dict lappend ends $net $x
        }
    }
}
dict for {net xs} $ends {
    wire m3 0.4 [tcl::mathfunc::min {*}$xs] [dict get $tracks $net] [tcl::mathfunc::max {*}$xs] [dict get $tracks $net]
}
dict for {net level} $straps {edge $net m5 3 [expr {$width - 1.5}] $level -1}

# channel under the row, tracks on metal 4, each bus stretched down to its track on metal 3
# The code lines part vraw from vdet, and iref parts sample from out. vraw leaves the
# detector on metal 4 and drops well clear of detect, which swings.
set floor {vraw 12.2 code0 11.2 code1 10.2 code2 9.2 code3 8.2 vdet 7.2 watch 6.2 level0 5.2 level1 4.2 detect 3.2 sample 2.2 iref 1.2 out 0.2}
set drops {
    bias_dac {iref {6.5 125} code0 {16.5 249} code1 {18.5 248} code2 {19.5 247} code3 {20.5 246} watch {22.5 138.5}
        vdet {23.5 158.5} vraw {25.5 235}}
    buffer {sample {5.5 14} out {-1.5 56.5}}
    detector {vdet {2.5 23.5} vraw {-22.5 9.5 -40 9.5} detect {-20.5 113} level0 {-23.5 18.2} level1 {-24.5 20.2}
        watch {-28.5 101.5} code0 {-29.5 102.5} code1 {-30.5 103.5} code2 {-31.5 104.5} code3 {-32.5 105.5}}
}

set ends {}
dict for {block nets} $drops {
    dict for {net points} $nets {
        set path [spots $block $points]
        set level [dict get $floor $net]
        lassign [lrange $path end-1 end] x y
        if {[llength $path] > 2} {
            trail $path
            wire m4 0.4 $x $y $x $level
        } else {
            wire m3 0.4 $x $y $x $level
            via 3 $x $level
        }
        dict lappend ends $net $x
    }
}
dict for {net xs} $ends {
    set level [dict get $floor $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    switch -- $net {
        vraw - vdet {wire m4 0.4 $low $level $high $level}
        out - iref {edge $net m4 0.4 $high $level -1}
        default {edge $net m4 0.4 $low $level 1}
    }
}

# core pins on metal 5, each from its bus line at its label
# A via at a fixed height landed on a metal 4 join between the core's two sides once the core's
# rows changed, so each via sits at the end of its own line, where the label is.
foreach {net side} {in -1 range 1 quiet 1} {
    set x [dict get $lines $net]
    set y [dict get $heights $net]
    lassign [spots c4_core [list $x $y]] x y
    via 3 $x $y
    via 4 $x $y
    edge $net m5 1.6 $x $y $side
}

# vo2
# Each um of wire costs the filter's centre frequency, so vo2 is drawn at least width and runs
# straight down from the core's bus to the detector's stub below it. The buffer's input joins
# from the side.
lassign [spots c4_core [list [dict get $lines vo2] 52.6]] x top
lassign [spots detector {-34.5 128.06}] - bottom
lassign [spots buffer {-5.5 23.31}] inx iny
foreach {px py} [list $x $top $x $bottom $inx $iny] {via 3 $px $py}
wire m4 0.3 $x $top $x $bottom
wire m4 0.3 $inx $iny $x $iny

# pins at the edges, numbered in the subcircuit's order
# With a label selected, port makeall makes a port of that label alone, so the whole cell is
# selected first.
foreach net $ports {
    lassign [dict get $pins $net] layer size x y
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $net c $layer
}
select top cell
port makeall
foreach net $ports {
    set direction [expr {$net in {out detect} ? "output" : $net in {vdd vss} ? "inout" : "input"}]
    port $net class $direction
    port $net use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
}

# abstract and layout
select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "%s: %.1f um by %.1f um" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
lef write build/layout/$cell.lef -hide
gds write build/layout/$cell.gds
quit -noprompt
