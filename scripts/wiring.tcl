#!/usr/bin/env tclsh
# prints the wiring capacitance that the khaki_band macro adds to the nets between its blocks

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval wiring {}

proc wiring::number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $word -> value suffix]} {
        error "not a number: $word"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# SPICE lines with their continuations joined, comments dropped
proc wiring::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the words of a subcircuit's .subckt line and of each element line inside it
proc wiring::body {path cell} {
    set inside 0
    set elements {}
    foreach line [lines [text::load $path]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set header $words
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return [list $header $elements]
        } elseif {$inside} {
            lappend elements $words
        }
    }
    error "$path holds no whole subcircuit $cell"
}

# ports and every capacitor of one subcircuit
proc wiring::subcircuit {path cell} {
    lassign [body $path $cell] header elements
    set ports {}
    foreach word [lrange $header 2 end] {
        if {[string match *=* $word]} break
        lappend ports $word
    }
    set capacitors {}
    foreach words $elements {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "c"} {
            if {[llength $words] < 4} {
                error "$path: a capacitor without a value: [join $words]"
            }
            lappend capacitors [lrange $words 1 2] [number [lindex $words 3]]
        } elseif {$kind eq "r"} {
            # Extracted wire resistance splits each net into nodes, which these sums do not join.
            error "$path holds wire resistors; extract $cell with parasitics = \"c\""
        }
    }
    if {![llength $capacitors]} {
        error "$path: $cell has no wiring capacitance; extract it with parasitics"
    }
    return [dict create ports $ports capacitors $capacitors]
}

# capacitance on each net in fF, to ground and to every other net
proc wiring::totals {capacitors} {
    foreach {nets value} $capacitors {
        lassign $nets a b
        if {$a eq $b} continue
        foreach net $nets {
            if {![info exists total($net)]} {set total($net) 0.0}
            set total($net) [expr {$total($net) + $value * 1e15}]
        }
    }
    return [array get total]
}

# block ports on each of the macro's nets, as block and port position
proc wiring::joins {schematic cell} {
    set joins {}
    foreach words [lindex [body $schematic $cell] 1] {
        if {[string tolower [string index [lindex $words 0] 0]] ne "x"} continue
        set block [lindex $words end]
        set position 0
        foreach net [lrange $words 1 end-1] {
            dict lappend joins $net [list $block $position]
            incr position
        }
    }
    if {![dict size $joins]} {
        error "$schematic: no instances in $cell"
    }
    return $joins
}

# extracted netlist of a cell, refused when older than its layout
proc wiring::netlist {root folder cell config} {
    set path [file join $folder $cell.spice]
    set layout [file join $root build layout $cell.gds]
    set redo "signoff extract signoff/$config.toml $cell"
    if {![file isfile $path]} {
        error "no extracted netlist $path; run '$redo'"
    }
    if {[file isfile $layout] && [file mtime $path] < [file mtime $layout]} {
        error "$path is older than $layout; run '$redo'"
    }
    return $path
}

# net, macro fF, blocks fF, added fF and blocks of every net but the supplies
proc wiring::rows {root folder} {
    set macro [subcircuit [netlist $root $folder khaki_band khaki_band_macro] khaki_band]
    set drawn [totals [dict get $macro capacitors]]
    set joins [joins [file join $root ip khaki_band.sp] khaki_band]

    set own {}
    dict for {net places} $joins {
        foreach place $places {
            lassign $place block position
            if {![dict exists $own $block]} {
                set found [subcircuit [netlist $root $folder $block $block] $block]
                dict set own $block [list [dict get $found ports] [totals [dict get $found capacitors]]]
            }
        }
    }

    set rows {}
    dict for {net places} $joins {
        if {$net in {vdd vss}} continue
        if {![dict exists $drawn $net]} {
            error "the macro's netlist has no capacitance on $net"
        }
        set blocks 0.0
        set names {}
        foreach place $places {
            lassign $place block position
            lassign [dict get $own $block] ports totals
            set port [lindex $ports $position]
            if {$port eq ""} {
                error "$block's netlist has fewer ports than ip/khaki_band.sp connects"
            }
            if {![dict exists $totals $port]} {
                error "$block's netlist has no capacitance on its port $port"
            }
            set blocks [expr {$blocks + [dict get $totals $port]}]
            lappend names $block
        }
        set total [dict get $drawn $net]
        lappend rows [list $net $total $blocks [expr {$total - $blocks}] [join [lsort -unique $names] ,]]
    }

    # vo2 first, then by added capacitance
    set rows [lsort -real -decreasing -index 3 $rows]
    set first [lsearch -index 0 $rows vo2]
    if {$first < 0} {
        error "vo2 is not among the macro's nets"
    }
    return [linsert [lreplace $rows $first $first] 0 [lindex $rows $first]]
}

proc wiring::report {root folder} {
    set rows [rows $root $folder]
    puts [format "%-8s %10s %10s %10s  %s" net "macro fF" "blocks fF" "added fF" blocks]
    foreach row $rows {
        puts [format "%-8s %10.2f %10.2f %10.2f  %s" {*}$row]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build extracted]}]
    if {[catch {wiring::report $root $folder} message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
