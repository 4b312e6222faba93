set cell c4_core
source [file join [file dirname [info script]] devices.tcl]

# unit counts, as in ip/c4_stage1.sp, ip/c4_stage2.sp and ip/bias_mirror.sp
set stage(1) {tailfl 18 tailfh 48 inl 24 inh 4 mirf 8 tailbl 8 tailbh 34 fbh 2 stack 4 c1 10}
set stage(2) {tailfl 4 tailfh 31 inl 2 inh 2 mirf 4 tailbl 8 tailbh 16 fbh 1 stack 6 dump 1 c1 9}
set legs {din 16 1fl 9 1bl 1 2fl 6 2bl 2 1fh 24 1bh 1 2fh 6 2bh 1}
set diodes {1fl 1 1fh 1 2fl 1 2fh 1 1bl 6 1bh 3 2bl 9 2bh 3}

# stage 1's quiet cell, its legs and diodes
set quiet {tailf 54 in 72 mirf 24 tailb 16 stacks 2 c1 40 c2 4 load 28}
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

draw
quit -noprompt
