#!/usr/bin/env tclsh
# make density: current per W/L of every input pair device at the two extreme corners

source [file join [file dirname [info script]] setting.tcl]
source [file join [file dirname [info script]] text.tcl]

namespace eval density {
    variable window {10 100}
    variable device sky130_fd_pr__pfet_01v8
    variable stages {c4_stage1 xkhaki.xcore.xstage1 c4_stage2 xkhaki.xcore.xstage2}

    # prefix, ota, segment
    variable groups {
        xinpl forward L
        xinnl forward L
        xinph forward H
        xinnh forward H
        xfbpl feedback L
        xfbnl feedback L
        xfbph feedback H
        xfbnh feedback H
    }

    # name, process, vdd, temperature
    variable corners {
        ss_cold ss 1.62 0
        ff_hot ff 1.98 70
    }

    # column heading, range, code, corner
    variable columns {
        {L2 0C} L 2 ss_cold
        {L15 70C} L 15 ff_hot
        {H2 0C} H 2 ss_cold
        {H15 70C} H 15 ff_hot
        {L2 70C} L 2 ff_hot
        {L15 0C} L 15 ss_cold
        {H2 70C} H 2 ff_hot
        {H15 0C} H 15 ss_cold
    }
}

# subcircuit name to its instance lines, comments dropped and continuations joined
proc density::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    set current {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set found $current {}
            }
            .ends {
                set current {}
            }
            default {
                if {$current ne ""} {
                    dict lappend found $current $words
                }
            }
        }
    }
    return $found
}

# model name and parameters of one instance line
proc density::instance {words} {
    set model {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([a-z_0-9]+)=(.+)$} $word -> key value]} {
            dict set parameters $key $value
        } else {
            set model $word
        }
    }
    return [list $model $parameters]
}

proc density::size {name parameters} {
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$name has no $key="
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name has $key=$value, which is not a plain positive number"
        }
    }
    return [list [dict get $parameters w] [dict get $parameters l]]
}

# one device, or a series stack of equal units, as w, l, units and the probed unit
proc density::geometry {subcircuits name model parameters} {
    variable device
    if {$model eq $device} {
        return [list {*}[size $name $parameters] 1 {}]
    }
    if {![dict exists $subcircuits $model]} {
        error "$name is a $model, which is neither $device nor a stack in the same file"
    }
    set units {}
    foreach words [dict get $subcircuits $model] {
        lassign [instance $words] inner values
        if {$inner ne $device} {
            error "stack $model holds [lindex $words 0], which is no $device"
        }
        lappend units [list [lindex $words 0] {*}[size "$model [lindex $words 0]" $values]]
    }
    if {![llength $units]} {
        error "stack $model holds no device"
    }
    lassign [lindex $units 0] first w l
    foreach unit $units {
        if {[lindex $unit 1] != $w || [lindex $unit 2] != $l} {
            error "stack $model mixes unit sizes ([lindex $unit 0] is w=[lindex $unit 1] l=[lindex $unit 2])"
        }
    }
    return [list $w $l [llength $units] $first]
}

# every input pair group of one stage, from its netlist
proc density::pairs {text stage path} {
    variable groups
    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits $stage]} {
        error "no subcircuit $stage"
    }
    set found {}
    foreach {prefix ota segment} $groups {
        set devices {}
        foreach words [dict get $subcircuits $stage] {
            set name [lindex $words 0]
            if {![regexp "^${prefix}_(\\d+)\$" $name -> index]} {
                continue
            }
            lassign [instance $words] model parameters
            lassign [geometry $subcircuits $name $model $parameters] w l series unit
            set probe [join [concat $path $name $unit] .]
            lappend devices [dict create name $name index $index gate [lindex $words 2] \
                w $w l $l series $series probe $probe]
        }
        if {![llength $devices]} {
            error "$stage has no ${prefix}_* devices"
        }
        set devices [lsort -command {apply {{a b} {
            expr {[dict get $a index] - [dict get $b index]}
        }}} $devices]
        set first [lindex $devices 0]
        foreach device $devices {
            foreach key {w l series} {
                if {[dict get $device $key] != [dict get $first $key]} {
                    error "$stage ${prefix}_* mixes sizes ([dict get $device name])"
                }
            }
        }
        lappend found [dict create stage $stage prefix $prefix ota $ota segment $segment gate [dict get $first gate] \
            w [dict get $first w] l [dict get $first l] series [dict get $first series] \
            ratio [expr {double([dict get $first w]) / ([dict get $first series] * [dict get $first l])}] \
            devices $devices]
    }
    return $found
}

proc density::probe {path} {
    variable device
    return "@m.$path.m$device\[id\]"
}

# one ngspice deck per corner, every setting of that corner in turn
proc density::deck {root process vdd temperature settings groups} {
    set lines [list "khaki-band input pair density, $process $vdd V $temperature C" [setting::models $process]]
    lappend lines ".temp $temperature" ".param vdd=$vdd"
    foreach file {ip/khaki_band.sp benches/adc_model.sp benches/fixture.sp} {
        lappend lines ".include [file join $root $file]"
    }
    lappend lines "" "xkhaki in out code0 code1 code2 code3 range sample quiet iref vdd 0 khaki_band" \
        "vin in_drive 0 dc {vdd/2}" "vacq acq_drive 0 {vdd}" "vpre pre_drive 0 0" "vprecharge vpre 0 {vdd}" \
        "" ".control" "set num_threads=1"
    foreach {range code} $settings {
        set tag $range$code
        lappend lines "" "alterparam code = $code" "alterparam range_h = [expr {$range eq "H"}]" "reset" "op"

        # a failed op leaves no v(out) here, which the parser then misses
        lappend lines "let converged = v(out)" "echo \"density $tag out = \$&converged\""
        set index 0
        foreach group $groups {
            foreach device [dict get $group devices] {
                lappend lines "let id$index = abs([probe [dict get $device probe]])" \
                    "echo \"density $tag [dict get $device probe] = \$&id$index\""
                incr index
            }
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# figures of one corner's log, keyed by setting and probe
proc density::figures {log settings groups} {
    foreach pattern {{Transient op started} {simulation\(s\) aborted} {\merror\M}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
    set printed {}
    foreach {all tag path value} [regexp -all -line -inline {^density (\S+) (\S+) = (\S+)$} $log] {
        dict set printed $tag $path $value
    }
    set found {}
    foreach {range code} $settings {
        set tag $range$code
        if {![dict exists $printed $tag out] || ![string is double -strict [dict get $printed $tag out]]} {
            error "no operating point at $tag"
        }
        foreach group $groups {
            foreach device [dict get $group devices] {
                set path [dict get $device probe]
                if {![dict exists $printed $tag $path] || ![string is double -strict [dict get $printed $tag $path]]} {
                    error "no drain current of $path at $tag"
                }
                dict set found $tag $path [dict get $printed $tag $path]
            }
        }
    }
    return $found
}

# nA per W/L of a group, as its mean, least and greatest device
proc density::group_figure {group current} {
    set values {}
    foreach device [dict get $group devices] {
        lappend values [expr {[dict get $current [dict get $device probe]] * 1e9 / [dict get $group ratio]}]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set sorted [lsort -real $values]
    return [list [expr {$sum / [llength $values]}] [lindex $sorted 0] [lindex $sorted end]]
}

proc density::table {groups figures} {
    variable columns
    variable window
    lassign $window low high
    set heading [format {%-5s %-8s %-7s %-6s %-5s %8s %6s %-9s} stage ota segment group gate parallel series W/L]
    foreach {title range code corner} $columns {
        append heading [format { %7s } $title]
    }
    set lines [list $heading]
    set outside 0
    foreach group $groups {
        set line [format {%-5s %-8s %-7s %-6s %-5s %8d %6d %-9.4g} \
            [string range [dict get $group stage] end end] [dict get $group ota] [dict get $group segment] \
            [dict get $group prefix] [dict get $group gate] [llength [dict get $group devices]] \
            [dict get $group series] [dict get $group ratio]]
        foreach {title range code corner} $columns {
            if {$range eq "L" && [dict get $group segment] eq "H"} {
                append line [format { %7s } off]
                continue
            }
            lassign [group_figure $group [dict get $figures $corner $range$code]] mean least greatest
            set mark { }
            if {$least < $low || $greatest > $high} {
                set mark !
                incr outside
            }
            append line [format { %7.2f%s} $mean $mark]
        }
        lappend lines $line
    }
    return [list [join $lines \n] $outside]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [file join $root build density]
    file delete -force $folder
    file mkdir $folder

    if {[catch {
        set groups {}
        foreach {stage path} $density::stages {
            lappend groups {*}[density::pairs [text::load [file join $root ip $stage.sp]] $stage $path]
        }
    } message]} {
        puts stderr "make density: $message"
        exit 1
    }

    set figures {}
    foreach {corner process vdd temperature} $density::corners {
        set settings {}
        foreach {title range code column} $density::columns {
            if {$column eq $corner} {
                lappend settings $range $code
            }
        }
        set deck [file join $folder $corner.sp]
        set log [file join $folder $corner.log]
        set messages [file join $folder $corner.err]
        set handle [open $deck w]
        puts $handle [density::deck $root $process $vdd $temperature $settings $groups]
        close $handle

        # ngspice's notes on stderr would split the printed lines, so they go to their own file
        cd $folder
        if {[catch {exec ngspice -b $deck > $log 2> $messages} message]} {
            puts stderr "make density: ngspice failed at $corner ($message), see $log and $messages"
            exit 1
        }
        set output "[text::load $log]\n[text::load $messages]"
        if {[catch {density::figures $output $settings $groups} found]} {
            puts stderr "make density: $corner, $found, see $log and $messages"
            exit 1
        }
        dict set figures $corner $found
    }

    lassign $density::window low high
    lassign [density::table $groups $figures] table outside
    set text "khaki-band input pair current density in nA per W/L, schematic\n"
    append text "0C is ss, 1.62 V, R and C high; 70C is ff, 1.98 V, R and C low\n"
    append text "W/L is that of one device, a series stack counting as one\n\n"
    append text $table\n\n
    if {$outside} {
        append text "$outside figures outside $low to $high nA per W/L, marked !\n"
    } else {
        append text "every figure within $low to $high nA per W/L\n"
    }
    set handle [open [file join $folder table.txt] w]
    puts -nonewline $handle $text
    close $handle
    puts -nonewline $text
}
