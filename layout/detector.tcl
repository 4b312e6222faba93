set cell detector
source [file join [file dirname [info script]] devices.tcl]

# unit counts, as in ip/detector.sp, each group named by its drain
# nfet units of w=1 l=4 on vdet: bias diode, pfet bias feed, threshold and hysteresis legs,
# the comparator's starve units and the latch's sink
set sinks {vdet 8 vbp 8 integ 2 leg0 2 leg1 4 hbase 1 hleg0 1 hleg1 2 bottom 2 latchn 1}
# pfet units of w=1 l=4 on vbp: bias diode, pair tail and the rectifier's reference
set sources {vbp 2 tail 11 vgn 1}
set quads 8
set divider 10
set caps {vservo 5 integ 4}

# unit sizes in um, w and l or a capacitor's side
array set size {pair {0.42 2.5} load {1 2} sink {1 4} rectifier {1 2} divider {0.42 4} switch {0.42 1}
    comparator {0.42 0.5} starve {1 8} latch {1 16} logic {0.42 0.15} vservo 30 integ 27}

# row width on each side and metal 2 track pitch in um
set width {-1 30 1 124}
set trackpitch 1.0
set ports {vo2 vraw vdet watch level0 level1 code0 code1 code2 code3 detect vdd vss}

# At l = 0.15 the drain and source via pads would clash, so their pins move 0.06 um
# outwards, still on the contacts' metal 1, as in the buffer.
proc apart {info} {
    dict set info pins [lmap pin [dict get $info pins] {
        lassign $pin x y layer direction net
        if {$net in {0 2}} {set x [expr {$x + ($x < 0 ? -0.06 : 0.06)}]}
        list $x $y $layer $direction $net
    }]
    return $info
}

# one row in the given order, a dummy at each end
proc line {info bulk units} {
    set dummy [lrepeat 5 $bulk]
    lappend ::rows [list $::side $info [list $dummy {*}$units $dummy]]
}

# threshold and bias arrays
set side 1
set units {}
dict for {drain count} $sinks {lappend units {*}[units $count $drain $drain vdet vss vss]}
block [mos nfet {*}$size(sink)] vss $units
set units {}
dict for {drain count} $sources {lappend units {*}[units $count $drain $drain vbp vdd vdd]}
block [mos pfet {*}$size(sink)] vdd $units

# rectifier halves at the centre of their reference units
# The half is listed first, so arrange gives it the centre cell.
set count [expr {4 * $quads}]
block [mos nfet {*}$size(rectifier)] vss [list {half down vgn diff vss} {*}[units $count quad vgn vgn rect vss]]
block [mos pfet {*}$size(rectifier)] vdd [list {half up vss diff vdd} {*}[units $count quad vss vss rect vdd]]

# servo dividers, ten parallel units into ten in series
line [mos nfet {*}$size(divider)] vss [lmap unit [concat [units $divider ten sdown sdown vss vss] \
    [stack $divider nchain vservo sdown vss vss]] {lrange $unit 1 end}]
line [mos pfet {*}$size(divider)] vdd [lmap unit [concat [units $divider ten sup sup vdd vdd] \
    [stack $divider pchain vservo sup vdd vdd]] {lrange $unit 1 end}]

# servo and integrator capacitors, rows no wider than the transistor rows
foreach {net count} $caps {
    set info [mim $size($net)]
    set across [expr {int([dict get $width 1] / [dict get $info pitch])}]
    for {set i 0} {$i < $count} {incr i $across} {
        lappend rows [list $side $info [lrepeat [expr {min($across, $count - $i)}] [list $net vss]]]
    }
}

# small devices on the left
# Their rows are kept no wider than the pair's, so vo2's bus line stays near the left edge,
# which faces c4_core.
set side -1

# switches, current copies and keepers
line [mos nfet {*}$size(switch)] vss {
    {up up vss vss} {turn up vss vss} {sup up vss vss} {idle detect latchn vss} {integ hold vss vss} {vservo hold vraw vss}}
line [mos nfet {*}$size(switch)] vss {
    {integ level0 leg0 vss} {hsw0 level0 hleg0 vss} {integ idle hsw0 vss} {integ idle hbase vss}
    {integ idle hsw1 vss} {hsw1 level1 hleg1 vss} {integ level1 leg1 vss}}
line [mos pfet {*}$size(switch)] vdd {
    {turn turn vdd vdd} {integ turn vdd vdd} {integ down vdd vdd} {down down vdd vdd} {sdown down vdd vdd}
    {idle detect latchp vdd} {idle run vdd vdd}}

# comparator and its starved sources
line [mos pfet {*}$size(comparator)] vdd {{upper integ top vdd} {idle integ upper vdd}}
line [mos nfet {*}$size(comparator)] vss {{idle integ lower vss} {lower integ bottom vss}}
lappend rows [list $side [mos pfet {*}$size(starve)] {{top vbp vdd vdd}}]
lappend rows [list $side [mos pfet {*}$size(latch)] {{latchp vbp vdd vdd}}]

# hold gates and output inverter
line [apart [mos pfet {*}$size(logic)]] vdd {
    {detect idle vdd vdd} {hold watch vdd vdd} {hold0 code0 vdd vdd} {hold0 code1 hold1 vdd}
    {hold1 code2 hold2 vdd} {hold2 code3 hold vdd} {run hold vdd vdd}}
line [apart [mos nfet {*}$size(logic)]] vss {
    {detect idle vss vss} {hold watch awake vss} {awake code0 vss vss} {awake code1 vss vss}
    {awake code2 vss vss} {awake code3 vss vss} {run hold vss vss}}

# input pair and its mirror, halves interleaved
# The pair row comes last, so vo2 takes the outermost bus line. Listing the vservo halves
# first puts them at the centre, and the vo2 halves at the ends.
block [mos nfet {*}$size(load)] vss {
    {servo diff mirror loads vss} {servo loads mirror vss vss} {signal mirror mirror loado vss} {signal loado mirror vss vss}}
block [mos pfet {*}$size(pair)] tail {
    {servo pairs vservo tail tail} {servo diff vservo pairs tail} {signal pairo vo2 tail tail} {signal mirror vo2 pairo tail}}

draw
quit -noprompt
