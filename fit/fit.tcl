#!/usr/bin/env tclsh
# make fit: tau_L, tau_H and the corrected code of the channel from its magnitude response

source [file join [file dirname [file normalize [info script]]] .. scripts setting.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts text.tcl]

namespace eval fit {
    # C1 and C2 of each stage, in unit capacitors
    variable capacitors {c4_stage1 {10 1} c4_stage2 {9 1}}

    variable codes {2 15}
    variable fewest 8

    # a finite number as written, so nan and inf are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # ac run from peak/span to peak*span, after a search from target/3 to 3*target
    # The span is kept narrow because the channel's upper skirt falls at about 25 dB per
    # decade against 40 for its lower one, which the symmetric three-term form cannot follow.
    # At range H code 4 and range L code 8 the fitted f0 sits 0.2% above the peak at a span
    # of 1.1 and 0.8% above it at 1.2. Centring on the peak fits a code 20% off target as
    # well as one on it.
    variable span 1.1
    variable per_decade 400

    variable pi [expr {acos(-1)}]
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# midband gain of the channel, the product of both stages' C1/C2
proc fit::gain {} {
    variable capacitors
    set product 1.0
    foreach {stage pair} $capacitors {
        lassign $pair c1 c2
        set product [expr {$product * $c1 / $c2}]
    }
    return $product
}

# frequency and magnitude pairs of a sweep file, every line checked
proc fit::sweep {path} {
    variable fewest
    variable number
    set points {}
    set previous {}
    set line_number 0
    if {![file isfile $path]} {
        error "no sweep file $path"
    }
    foreach line [split [text::load $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # instruments write frequency,magnitude with one comma
        if {[string first , $line] >= 0} {
            set words [lmap word [split $line ,] {string trim $word}]
        } else {
            set words [regexp -all -inline {\S+} $line]
        }
        if {[llength $words] != 2 || ![regexp $number [lindex $words 0]] || ![regexp $number [lindex $words 1]]} {
            error "$path line $line_number: '$line' is not a frequency and a magnitude"
        }
        set frequency [expr {double([lindex $words 0])}]
        set magnitude [expr {double([lindex $words 1])}]
        if {$frequency <= 0} {
            error "$path line $line_number: frequency [lindex $words 0] Hz is not above 0"
        }
        if {$previous ne "" && $frequency <= [lindex $previous 1]} {
            error "$path line $line_number: frequency [lindex $words 0] Hz does not rise above [lindex $previous 0] Hz of line [lindex $previous 2]"
        }
        if {$magnitude <= 0} {
            error "$path line $line_number: magnitude [lindex $words 1] is not above 0"
        }
        lappend points $frequency $magnitude
        set previous [list [lindex $words 0] $frequency $line_number]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < $fewest} {
        error "$path has $count points, and the fit needs at least $fewest"
    }
    return $points
}

# a, b and c of 1/|H| = a + b/omega^2 + c*omega^2 by least squares
# Each row is weighted by |H|, so the fit minimises the relative error of 1/|H| and the
# skirts, where 1/|H| is large, do not outweigh the peak.
proc fit::solve {points} {
    variable pi
    set rows {}
    set values {}
    foreach {frequency magnitude} $points {
        set omega [expr {2 * $pi * $frequency}]
        lappend rows [list $magnitude [expr {$magnitude / $omega**2}] [expr {$magnitude * $omega**2}]]
        lappend values 1.0
    }
    if {[catch {least_squares $rows $values} solution]} {
        error "the sweep cannot separate the three terms of the fit, its frequencies lie too close together"
    }
    return $solution
}

# least squares by normal equations, with every column scaled to unit length
proc fit::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    set scales {}
    for {set j 0} {$j < $size} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0} {
            error "column $j of the fit is empty"
        }
        lappend scales [expr {sqrt($sum)}]
    }

    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $scales $i]}]
        lappend matrix $line
    }

    # gaussian elimination with partial pivoting
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-12} {
            error "the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $col]
        lset matrix $col $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $i $col] / [lindex $matrix $col $col]}]
            for {set j $col} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $col $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i] / [lindex $scales $i]}]
    }
    return $result
}

# time constants and centre frequency of a two-stage sweep
# Two equal C4 stages give 1/|H| = a + b/omega^2 + c*omega^2 with b = 1/(P*tau_L^2) and
# c = tau_H^2/P, from the stage response in "A Programmable Bandpass Array Using
# Floating-Gate Elements", section 4, equation 2. P is the channel's midband gain, and f0
# does not depend on it.
proc fit::taus {points} {
    variable pi
    lassign [solve $points] a b c
    if {$b <= 0 || $c <= 0} {
        error [format "no band-pass, the fit of 1/|H| gives b = %.4g and c = %.4g, and both must be above 0" $b $c]
    }
    set product [gain]
    set tau_l [expr {1 / sqrt($product * $b)}]
    set tau_h [expr {sqrt($product * $c)}]
    set f0 [expr {1 / (2 * $pi * sqrt($tau_l * $tau_h))}]
    return [dict create a $a b $b c $c tau_l $tau_l tau_h $tau_h f0_hz $f0]
}

# f0 follows the code's current, so the code scales by the inverse of the error
proc fit::unclipped {code ratio} {
    return [expr {round($code / $ratio)}]
}

proc fit::correct {code ratio} {
    variable codes
    lassign $codes lowest highest
    return [expr {min($highest, max($lowest, [unclipped $code $ratio]))}]
}

proc fit::result {channel points} {
    set found [taus $points]
    set ratio [expr {[dict get $found f0_hz] / [dict get $channel target_hz]}]
    dict set found ratio $ratio
    dict set found unclipped [unclipped [dict get $channel code] $ratio]
    dict set found corrected [correct [dict get $channel code] $ratio]
    return $found
}

proc fit::report {heading channel found} {
    set lines [list $heading]
    foreach {name value} [list \
            tau_l_s [dict get $found tau_l] \
            tau_h_s [dict get $found tau_h] \
            f0_hz [dict get $found f0_hz] \
            target_hz [dict get $channel target_hz] \
            f0_over_target [dict get $found ratio]] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    set corrected [dict get $found corrected]
    set unclipped [dict get $found unclipped]
    lappend lines "corrected_code = $corrected"

    # clipped codes
    if {$corrected == $unclipped} {
        lappend lines "clipped = no"
    } elseif {$unclipped < $corrected} {
        lappend lines "clipped = yes" "The code range cannot bring f0 down to its target,\
                because f0 is too high even for code $corrected and the unclipped code would be $unclipped."
    } else {
        lappend lines "clipped = yes" "The code range cannot bring f0 up to its target,\
                because f0 is too low even for code $corrected and the unclipped code would be $unclipped."
    }
    return [join $lines \n]
}

proc fit::deck {root channel} {
    variable span
    variable per_decade
    set template [text::load [file join $root fit sweep.sp.in]]
    set target [dict get $channel target_hz]
    return [string map [list \
            @ROOT@ $root \
            @MODELS@ [setting::models tt] \
            @RANGE@ [dict get $channel range] \
            @CODE@ [dict get $channel code] \
            @RANGE_H@ [dict get $channel range_h] \
            @POINTS@ $per_decade \
            @SEARCH_START@ [expr {$target / 3.0}] \
            @SEARCH_STOP@ [expr {$target * 3.0}] \
            @SPAN@ $span] $template]
}

# the channel's sweep at tt from the schematic, written to folder/sweep.txt
proc fit::simulate {root channel folder} {
    file delete -force $folder
    file mkdir $folder
    text::save [file join $folder sweep.sp] [deck $root $channel]

    set log [file join $folder sweep.log]
    set here [pwd]
    cd $folder
    # notes go to stderr, which could otherwise split the count line
    set failed [catch {exec ngspice -b sweep.sp > sweep.log 2> sweep.err} message]
    cd $here
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }

    # ngspice can finish with status 0 and no data, so the count it printed is checked
    set text [text::load $log]
    if {![regexp -line {^fit points = (\d+)$} $text -> count] || ![file isfile [file join $folder sweep.raw]]} {
        error "ngspice wrote no sweep, see $log"
    }
    set lines [list "# frequency in Hz and |v(out)| for 1 V at in, khaki-band range [dict get $channel range]\
            code [dict get $channel code], schematic at tt 1.8 V 27 C"]
    foreach line [split [string trim [text::load [file join $folder sweep.raw]]] \n] {
        lassign $line frequency magnitude
        lappend lines [format "%.9g %.9g" $frequency $magnitude]
    }
    if {[llength $lines] - 1 != $count} {
        error "ngspice printed $count points but wrote [expr {[llength $lines] - 1}], see $log"
    }
    set path [file join $folder sweep.txt]
    text::save $path [join $lines \n]\n
    return $path
}

proc fit::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh fit/fit.tcl RANGE CODE ?SWEEP?"
    }
    variable root
    lassign $arguments range code source
    set channel [setting::parse $range $code]
    set folder [file join $root build fit]
    set tag [dict get $channel range][dict get $channel code]
    set title "khaki-band range [dict get $channel range] code [dict get $channel code]"

    # a measured sweep is checked and fitted before anything is written
    if {$source ne ""} {
        set path $source
        set heading "$title, sweep from $path"
        set output [file join $folder ${tag}_[file rootname [file tail $path]].txt]
    } else {
        set path [simulate $root $channel [file join $folder $tag]]
        set heading "$title, schematic at tt 1.8 V 27 C, sweep in [file join build fit $tag sweep.txt]"
        set output [file join $folder $tag.txt]
    }
    set points [sweep $path]
    if {[catch {result $channel $points} found]} {
        error "$path: $found"
    }

    set text [report $heading $channel $found]
    file mkdir $folder
    text::save $output $text\n
    puts $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $::argv} message]} {
        puts stderr "make fit: $message"
        exit 1
    }
}
