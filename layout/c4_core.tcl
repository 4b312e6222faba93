# unit counts, as in ip/c4_stage1.sp, ip/c4_stage2.sp and ip/bias_mirror.sp
set stage(1) {tailfl 18 tailfh 48 inl 24 inh 4 mirf 8 tailbl 8 tailbh 34 fbh 2 stack 4 c1 10}
set stage(2) {tailfl 4 tailfh 31 inl 2 inh 2 mirf 4 tailbl 8 tailbh 16 fbh 1 stack 6 dump 1 c1 9}
set legs {din 16 1fl 9 1bl 1 2fl 6 2bl 2 1fh 24 1bh 1 2fh 6 2bh 1}
set diodes {1fl 1 1fh 1 2fl 1 2fh 1 1bl 6 1bh 3 2bl 9 2bh 3}

# stage 1's quiet cell, its legs and diodes
set quiet {tailf 54 in 72 mirf 24 tailb 24 stacks 3 c1 30 c2 3 load 38}
lappend legs 1fq 27 1bq 1
lappend diodes 1fq 3 1bq 6

# unit sizes in um, w and l or a capacitor's side
set size(1) {inl {0.6 20} inh {4.62 4} cap 19.68}
set size(2) {inl {1.22 20} inh {3.1 8} cap 13.98 mirb {0.42 5}}
array set size {tailf {8 4} tailb {2 8} mirf {5 5} fb {0.5 20} clamp {1 1} mirb {0.6 20}
    lower {2 12} upper {4 1.5} switch {0.42 2} off {0.42 4} load 11.7 decouple 22
    pass {2 1} hold {0.42 8} supply {10 0.5}}

# row width on each side and metal 2 track pitch in um
# Stage 1's rows are as long as its capacitor array is wide, since its quiet cell more than
# doubles its units. Tracks stand 1.4 um apart, because a tail track beside its own bias line
# couples the tail's swing into the bias and distorts the feedback pair.
set width {-1 306 1 200}
set trackpitch 1.4
set ports {in vo2 idac range quiet vref vref1 vref2 vdd vss}

proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# least via, centred on a 10 nm grid
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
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
    load c4_core
}

# transistor in its own tap ring
# A pin is x y layer direction net: direction 1 goes up to the tracks above and -1 down,
# and net indexes the unit's nets d g s bulk.
proc mos {type w l} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set name c4_core_${type}_[string map {. p} ${w}_$l]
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
    set name c4_core_mim_[string map {. p} $w]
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

# stages, left and right of the buses
# Stage 1's quiet cell sits beside its first cell's groups. Its capacitors ring the first
# cell's in one array, and its pair takes the rows above it, next to the plates on v1q.
foreach k {1 2} side {-1 1} {
    dict with stage($k) {}
    lassign [lindex {{} {in vo1 vref1} {vo1 vo2 vref2}} $k] in out ref
    foreach net {v1 tailfl tailfh tailfq tailbl tailbh tailbq mirf mirb pbfl pbfh pbfq pbbl pbbh pbbq v1q vo1q mirfq otaq supplyq} {
        set n($net) $k$net
    }
    set quietcell [expr {$k == 1}]
    # stage 2's pairs are too small to fill whole rows
    set whole [expr {$k == 1}]

    # forward ota
    set tails [concat \
        [units $tailfl tailfl $n(tailfl) $n(pbfl) vdd vdd] [units [dict get $diodes ${k}fl] dfl $n(pbfl) $n(pbfl) vdd vdd] \
        [units $tailfh tailfh $n(tailfh) $n(pbfh) vdd vdd] [units [dict get $diodes ${k}fh] dfh $n(pbfh) $n(pbfh) vdd vdd]]
    if {$quietcell} {
        lappend tails {*}[units [dict get $quiet tailf] tailfq $n(tailfq) $n(pbfq) $n(supplyq) vdd] \
            {*}[units [dict get $diodes 1fq] dfq $n(pbfq) $n(pbfq) vdd vdd]
    }
    block [mos pfet {*}$size(tailf)] vdd $tails
    if {$quietcell} {
        block [mos pfet {*}$size(supply)] vdd [list "p $n(supplyq) range vdd vdd"]
    }
    block [mos pfet {*}[dict get $size($k) inl]] $n(tailfl) [concat \
        [units $inl inp $n(mirf) $ref $n(tailfl) $n(tailfl)] [units $inl inn $out $n(v1) $n(tailfl) $n(tailfl)]] $whole
    block [mos pfet {*}[dict get $size($k) inh]] $n(tailfh) [concat \
        [units $inh inp $n(mirf) $ref $n(tailfh) $n(tailfh)] [units $inh inn $out $n(v1) $n(tailfh) $n(tailfh)]]
    block [mos pfet {*}$size(clamp)] $n(tailfh) [units 1 clamp $n(tailfh) range vss $n(tailfh)]
    set loads [concat [units $mirf dio $n(mirf) $n(mirf) vss vss] [units $mirf out $out $n(mirf) vss vss]]
    if {$quietcell} {
        lappend loads {*}[units [dict get $quiet mirf] dioq $n(mirfq) $n(mirf) vss vss] \
            {*}[units [dict get $quiet mirf] outq $n(otaq) $n(mirf) vss vss]
    }
    block [mos nfet {*}$size(mirf)] vss $loads
    if {$quietcell} {
        block [mos nfet {*}$size(pass)] vss [list "j $n(mirf) quiet $n(mirfq) vss" "j $out quiet $n(otaq) vss"]
    }

    # feedback ota
    # the feedback tails' L and H groups are drawn apart to keep the swinging L tail short
    block [mos pfet {*}$size(tailb)] vdd [concat \
        [units $tailbl tailbl $n(tailbl) $n(pbbl) vdd vdd] [units [dict get $diodes ${k}bl] dbl $n(pbbl) $n(pbbl) vdd vdd]]
    block [mos pfet {*}$size(tailb)] vdd [concat \
        [units $tailbh tailbh $n(tailbh) $n(pbbh) vdd vdd] [units [dict get $diodes ${k}bh] dbh $n(pbbh) $n(pbbh) vdd vdd]]
    if {$quietcell} {
        block [mos pfet {*}$size(tailb)] vdd [concat \
            [units [dict get $quiet tailb] tailbq $n(tailbq) $n(pbbq) $n(supplyq) vdd] \
            [units [dict get $diodes 1bq] dbq $n(pbbq) $n(pbbq) vdd vdd]]
    }
    # stage 2's feedback stacks sit in a well at vdd, because its tail follows the full swing of vo2
    set well [expr {$k == 2 ? "vdd" : $n(tailbl)}]
    # a stage's dump stacks (stage 2 only) share the feedback L tail and sink their drains to vss
    set stacks [concat [stack $stack ${k}fbp $n(mirb) $out $n(tailbl) $well] [stack $stack ${k}fbn $n(v1) vref $n(tailbl) $well]]
    for {set i 1} {$i <= [expr {[info exists dump] ? $dump : 0}]} {incr i} {
        lappend stacks {*}[stack $stack ${k}dp$i vss $out $n(tailbl) $well] {*}[stack $stack ${k}dn$i vss vref $n(tailbl) $well]
    }
    block [mos pfet {*}$size(fb)] $well $stacks
    if {$quietcell} {
        set stacks {}
        for {set i 1} {$i <= [dict get $quiet stacks]} {incr i} {
            lappend stacks {*}[stack $stack 1fbpq$i $n(mirb) $n(vo1q) $n(tailbq) $n(tailbq)] \
                {*}[stack $stack 1fbnq$i $n(v1) vref $n(tailbq) $n(tailbq)]
        }
        block [mos pfet {*}$size(fb)] $n(tailbq) $stacks
        block [mos pfet {*}$size(clamp)] $n(tailbq) [units 1 clamp $n(tailbq) quiet vss $n(tailbq)]
    }
    block [mos pfet {*}$size(fb)] $n(tailbh) [concat \
        [units $fbh fbp $n(mirb) $out $n(tailbh) $n(tailbh)] [units $fbh fbn $n(v1) vref $n(tailbh) $n(tailbh)]]
    block [mos pfet {*}$size(clamp)] $n(tailbh) [units 1 clamp $n(tailbh) range vss $n(tailbh)]
    set mirb [expr {[dict exists $size($k) mirb] ? [dict get $size($k) mirb] : $size(mirb)}]
    block [mos nfet {*}$mirb] vss [concat [units 1 dio $n(mirb) $n(mirb) vss vss] [units 1 out $n(v1) $n(mirb) vss vss]]

    # capacitors, the quiet cell's plates switched to v1 and vo1 or held off
    set caps [concat [units 1 c2 $n(v1) $out] [units $c1 c1 $n(v1) $in]]
    if {$quietcell} {
        block [mos nfet {*}$size(switch)] vss [list "j $n(v1) quiet $n(v1q) vss" "j $out quiet $n(vo1q) vss"]
        block [mos pfet {*}$size(hold)] vdd [list "h $n(v1q) quiet vss vdd" "h $n(vo1q) quiet vdd vdd"]
        lappend caps {*}[units [dict get $quiet c2] c2q $n(v1q) $n(vo1q)] {*}[units [dict get $quiet c1] c1q $n(v1q) $in] \
            {*}[units [dict get $quiet load] loadq $n(vo1q) vss]
    }
    array_of [dict get $size($k) cap] $caps {c2 c1}
    if {$quietcell} {
        block [mos pfet {*}[dict get $size($k) inl]] $n(tailfq) [concat \
            [units [dict get $quiet in] inp $n(mirf) $ref $n(tailfq) $n(tailfq)] \
            [units [dict get $quiet in] inn $out $n(v1q) $n(tailfq) $n(tailfq)]] $whole
        block [mos pfet {*}$size(clamp)] $n(tailfq) [units 1 clamp $n(tailfq) quiet vss $n(tailfq)]
    }
}
lappend rows [list $side [mim $size(load)] {{vo2 vss}}]
lappend rows [list $side [mim $size(decouple)] {{2pbbl vdd}}]

# bias mirror
set side 1
set mirror {}
dict for {leg count} $legs {
    regexp {(.)(.)(.)} $leg - k segment range
    set drain [expr {$leg eq "din" ? "idac" : $range eq "l" ? "${k}pb$segment$range" : "${k}sw$segment$range"}]
    for {set i 0} {$i < $count} {incr i} {lappend mirror [list $leg $drain idac vss vss $leg$i]}
}
block [series nfet $size(lower) $size(upper)] vss $mirror
foreach k {1 2} side {-1 1} {
    block [mos nfet {*}$size(switch)] vss [list "s ${k}pbfh range ${k}swfh vss" "s ${k}pbbh range ${k}swbh vss"]
    block [mos pfet {*}$size(off)] vdd [list "o ${k}pbfh range vdd vdd" "o ${k}pbbh range vdd vdd"]
}

# quiet switches and pull-ups, beside the mirror
set side 1
block [mos nfet {*}$size(pass)] vss {{q 1pbfq quiet 1swfq vss}}
block [mos nfet {*}$size(switch)] vss {{q 1pbbq quiet 1swbq vss}}
block [mos pfet {*}$size(off)] vdd {{o 1pbfq quiet vdd vdd} {o 1pbbq quiet vdd vdd}}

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
load c4_core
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
puts [format "c4_core: %d rows, %d bus lines, %.1f um by %.1f um" [llength $rows] [dict size $bus] [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write build/layout/c4_core.gds
quit -noprompt
