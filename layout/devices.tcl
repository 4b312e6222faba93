proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# least via, centred on a 10 nm grid
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $level]
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc generate {name device parameters} {
    if {[info exists ::made($name)]} return
    set ::made($name) 1
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    load $::cell
}

# transistor in its own tap ring
# A pin is x y layer direction net: direction 1 goes up to the tracks above and -1 down,
# and net indexes the unit's nets d g s bulk.
proc mos {type w l} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set name ${::cell}_${type}_[string map {. p} ${w}_$l]
    generate $name sky130_fd_pr__${type}_01v8 [list w $w l $l topc 0 viagl 100 viagr 100]
    set poly [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set centre [expr {($poly + 0.035) / 2}]
    set x [expr {$l / 2 + 0.145}]
    set ring [expr {($l + 1.43) / 2}]
    dict create parts [list "$name 0"] pitch [expr {2 * $ring}] half [expr {($w + 0.985 + $poly) / 2 + 0.3}] clear 0.5 \
        pins [list "-$x $centre m1 1 0" "0 [expr {$centre - $w / 2 - $poly}] m1 -1 1" "$x $centre m1 1 2" "-$ring 0 m1 1 3" "$ring 0 m1 1 3"]
}

# two transistors in series, nets d g s bulk inner
# Their tap rings differ in height and their contacts would clash on a shared side, so the
# rings stand 0.6 um apart.
proc series {type lower upper} {
    set left [mos $type {*}$lower]
    set right [mos $type {*}$upper]
    set pitch [expr {[dict get $left pitch] + [dict get $right pitch] + 1.2}]
    set a [expr {([dict get $left pitch] + 0.6 - $pitch) / 2}]
    set b [expr {($pitch - 0.6 - [dict get $right pitch]) / 2}]
    foreach part [list $left $right] shift [list $a $b] map {{2 1 4 3} {4 1 0 3}} {
        lappend parts "[lindex [dict get $part parts] 0 0] $shift"
        foreach pin [dict get $part pins] {
            lassign $pin x y layer direction net
            lappend pins [list [expr {$x + $shift}] $y $layer $direction [lindex $map $net]]
        }
    }
    dict create parts $parts pitch $pitch half [expr {max([dict get $left half], [dict get $right half])}] clear 0.5 pins $pins
}

# capacitor, nets top bottom, both reached from below
# The tracks keep 1.8 um from the plates, because the metal 3 of their vias must stay
# 1.34 um from any other bottom plate.
proc mim {w} {
    set w [expr {double($w)}]
    set name ${::cell}_mim_[string map {. p} $w]
    generate $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]
    set left [expr {0.2 - $w / 2 - 0.93}]
    dict create parts [list "$name 0"] pitch [expr {$w + 3.86}] half [expr {$w / 2 + 0.2}] clear 1.8 \
        pins [list "[expr {$left + $w / 4}] [expr {0.6 - $w / 2}] m4 -1 0" "[expr {$left + 0.75 * $w}] [expr {-$w / 2 - 0.1}] m3 -1 1"]
}

proc units {count label args} {lrepeat $count [list $label {*}$args]}

proc stack {count label d g s bulk} {
    for {set i 1} {$i <= $count} {incr i} {
        lappend units [list $label [expr {$i == 1 ? $d : "$label$i"}] $g [expr {$i == $count ? $s : "$label[expr {$i + 1}]"}] $bulk]
    }
    return $units
}

# label furthest behind its share, spread from its neighbours, the inner labels first
proc behind {pool odd near inner} {
    set open [lmap label $inner {expr {[llength [lindex [dict get $pool $label] 1]] ? $label : [continue]}}]
    foreach pass [expr {$odd ? {1 0} : {0}}] {
        set best {}
        set most -inf
        dict for {label left} $pool {
            if {[llength $open] && $label ni $open} continue
            set count [llength [lindex $left 1]]
            set score [expr {$count / double([lindex $left 0]) - 0.3 * [llength [lsearch -all -exact $near $label]]}]
            if {$count && (!$pass || $count % 2) && $score > $most} {
                set most $score
                set best $label
            }
        }
        if {$best ne ""} {return $best}
    }
}

# common centroid
# Cells are filled from the centre out, each with its mirror image about the centre, so every
# label with an even count is centred exactly.
proc arrange {cols rows units {inner {}}} {
    foreach unit $units {dict lappend members [lindex $unit 0] [lrange $unit 1 end]}
    dict for {label list} $members {dict set pool $label [list [llength $list] $list]}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lappend cells [list [expr {hypot($c - ($cols - 1) / 2.0, $r - ($rows - 1) / 2.0)}] $r $c]
        }
    }
    set grid [lrepeat $rows [lrepeat $cols {}]]
    foreach cell [lsort -real -index 0 $cells] {
        lassign $cell - r c
        if {[info exists taken($r,$c)]} continue
        set label {}
        foreach place [lsort -unique [list "$r $c" "[expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]"]] {
            set taken([join $place ,]) 1
            if {$label eq "" || ![llength [lindex [dict get $pool $label] 1]]} {
                lassign $place r c
                set near {}
                foreach {dr dc} {0 1 0 -1 1 0 -1 0} {
                    set key [expr {$r + $dr}],[expr {$c + $dc}]
                    if {[info exists held($key)]} {lappend near $held($key)}
                }
                set label [behind $pool [expr {$label ne ""}] $near $inner]
            }
            if {$label eq ""} break
            set held([join $place ,]) $label
            lassign [dict get $pool $label] total left
            lset grid {*}$place [lindex $left 0]
            dict set pool $label [list $total [lrange $left 1 end]]
        }
    }
    return $grid
}

# transistor rows, a dummy at each end
# A dummy's terminals all go to the row's bulk net. In a pair's well that is the tail, because
# a drain at vdd would forward-bias the well.
# With whole set, every row holds one label and the rows themselves are in common centroid,
# so each track runs along the rows that need it only.
proc block {info bulk units {whole 0}} {
    set count [llength $units]
    set rows [expr {int(ceil($count / max(1.0, floor([dict get $::width $::side] / [dict get $info pitch]) - 2)))}]
    set cols [expr {int(ceil($count / double($rows)))}]
    if {$whole} {
        foreach unit $units {dict lappend members [lindex $unit 0] $unit}
        set lines {}
        dict for {label list} $members {
            for {set i 0} {$i < [llength $list]} {incr i $cols} {
                lappend lines [list $label [lrange $list $i [expr {$i + $cols - 1}]]]
            }
        }
        set grid [lmap row [arrange 1 [llength $lines] $lines] {lmap unit [lindex $row 0 0] {lrange $unit 1 end}}]
    } else {
        set grid [arrange $cols $rows $units]
    }
    foreach row $grid {
        set dummy [lrepeat 5 $bulk]
        lappend ::rows [list $::side $info [lmap unit [list {} {*}$row {}] {expr {$unit eq "" ? $dummy : $unit}}]]
    }
}

# capacitor array in a ring of dummies
# Both sides are odd, so a single unit can take the centre, and the shape with the fewest
# cells in all is taken, the wider one when two tie.
proc array_of {w units {inner {}}} {
    set info [mim $w]
    set count [llength $units]
    set fewest inf
    for {set across 1} {$across <= $count + 1} {incr across 2} {
        set down [expr {int(ceil($count / double($across))) | 1}]
        if {($across + 2) * ($down + 2) <= $fewest} {
            set fewest [expr {($across + 2) * ($down + 2)}]
            set cols $across
            set rows $down
        }
    }
    set ring [lrepeat $cols {}]
    foreach row [list $ring {*}[arrange $cols $rows $units $inner] $ring] {
        lappend ::rows [list $::side $info [lmap unit [list {} {*}$row {}] {expr {$unit eq "" ? {vss vss} : $unit}}]]
    }
}

# buses on metal 3 either side of the centre, rows of units outwards, each row's tracks on metal 2
proc draw {} {
    global cell rows ports
    set joined {}
    # buses on metal 3, one each side
    set row 0
    foreach entry $rows {
        lassign $entry side info units
        foreach unit $units {
            foreach pin [dict get $info pins] {dict set used [lindex $unit [lindex $pin 4]] "$row [lindex $pin 3]" $side}
        }
        incr row
    }
    set lines {-1 0 1 0}
    dict for {net places} $used {
        set sides [lsort -unique [dict values $places]]
        foreach side $sides {
            if {[dict size $places] > 1 || $net in $ports} {
                dict incr lines $side
                dict set bus "$side $net" [expr {$side * ([dict get $lines $side] - 0.5) + ($side > 0)}]
            }
        }
        if {[llength $sides] > 1} {lappend joined $net}
    }

    # rows and their tracks on metal 2
    load $cell
    set top {-1 0 1 0}
    foreach entry $rows {
        lassign $entry side info units
        set x0 [expr {$side * ([dict get $lines $side] + 1.5) + ($side > 0)}]

        # pins
        set pins {}
        set span {}
        set i 0
        foreach unit $units {
            set x [expr {$x0 + $side * ($i + 0.5) * [dict get $info pitch]}]
            foreach pin [dict get $info pins] {
                lassign $pin dx dy layer direction index
                set net [lindex $unit $index]
                lappend pins [list [expr {$x + $dx}] $dy $layer $direction $net]
                dict lappend span "$direction $net" [expr {$x + $dx}]
            }
            incr i
        }

        # tracks, packed from the left, a bus net's from its line
        set intervals {}
        dict for {key xs} $span {
            if {[dict exists $bus "$side [lindex $key 1]"]} {lappend xs [dict get $bus "$side [lindex $key 1]"]}
            lappend intervals [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $key]
        }
        array unset end
        set tracks {1 0 -1 0}
        foreach interval [lsort -real -index 0 $intervals] {
            lassign $interval low high key
            set direction [lindex $key 0]
            for {set k 0} {[info exists end($direction,$k)] && $end($direction,$k) > $low - 1} {incr k} {}
            set end($direction,$k) $high
            dict set track $key $k
            dict set tracks $direction [expr {max([dict get $tracks $direction], $k + 1)}]
        }

        # units
        set half [dict get $info half]
        set clear [dict get $info clear]
        set y [expr {[dict get $top $side] + $half + $clear + $::trackpitch * [dict get $tracks -1] + 0.3}]
        set i 0
        foreach unit $units {
            foreach part [dict get $info parts] {
                box values 0 0 0 0
                getcell [lindex $part 0] child 0 0 parent [um [expr {$x0 + $side * ($i + 0.5) * [dict get $info pitch] + [lindex $part 1]}]] [um $y]
            }
            incr i
        }

        # stubs
        foreach pin $pins {
            lassign $pin x dy layer direction net
            set level [expr {$y + $direction * ($half + $clear + $::trackpitch * [dict get $track "$direction $net"])}]
            set stub [expr {$layer eq "m1" ? 0.13 : 0.2}]
            rect $layer [expr {$x - $stub}] [expr {$y + $dy}] [expr {$x + $stub}] $level
            if {$layer eq "m1"} {
                via 1 $x $level
            } else {
                if {$layer eq "m4"} {via 3 $x $level}
                rect m3 [expr {$x - 0.3}] [expr {$level - 0.3}] [expr {$x + 0.3}] [expr {$level + 0.3}]
                via 2 $x $level
            }
        }

        # track wires
        foreach interval $intervals {
            lassign $interval low high key
            lassign $key direction net
            set level [expr {$y + $direction * ($half + $clear + $::trackpitch * [dict get $track $key])}]
            rect m2 [expr {$low - 0.2}] [expr {$level - 0.18}] [expr {$high + 0.2}] [expr {$level + 0.18}]
            if {[dict exists $bus "$side $net"]} {
                via 2 [dict get $bus "$side $net"] $level
                dict lappend reach "$side $net" $level
            }
        }
        dict set top $side [expr {$y + $half + $clear + $::trackpitch * [dict get $tracks 1] + 0.3}]
    }

    # nets on both buses, joined on metal 4 where the two lines overlap, or midway between them
    set levels {}
    foreach net $joined {
        set low [expr {max([tcl::mathfunc::min {*}[dict get $reach "-1 $net"]], [tcl::mathfunc::min {*}[dict get $reach "1 $net"]])}]
        set high [expr {min([tcl::mathfunc::max {*}[dict get $reach "-1 $net"]], [tcl::mathfunc::max {*}[dict get $reach "1 $net"]])}]
        set level [expr {($low + $high) / 2}]
        foreach taken [lsort -real $levels] {
            if {abs($taken - $level) < 0.8} {set level [expr {$taken + 0.8}]}
        }
        lappend levels $level
        foreach side {-1 1} {
            dict lappend reach "$side $net" $level
            via 3 [dict get $bus "$side $net"] $level
        }
        rect m4 [dict get $bus "-1 $net"] [expr {$level - 0.2}] [dict get $bus "1 $net"] [expr {$level + 0.2}]
    }

    # bus lines and port labels
    dict for {key x} $bus {
        lassign $key side net
        set high [expr {[tcl::mathfunc::max {*}[dict get $reach $key]] + 0.5}]
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}[dict get $reach $key]] - 0.5}] [expr {$x + 0.2}] $high
        if {$net in $ports && ($side > 0 || ![dict exists $bus "1 $net"])} {
            box values [um [expr {$x - 0.2}]] [um [expr {$high - 0.4}]] [um [expr {$x + 0.2}]] [um $high]
            label $net c m3
        }
    }

    select top cell
    lassign [select bbox] x1 y1 x2 y2

    select top cell
    lassign [select bbox] x1 y1 x2 y2
    puts [format "%s: %d rows, %d bus lines, %.1f um by %.1f um" $cell [llength $rows] [dict size $bus] [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    gds write build/layout/$cell.gds
}
