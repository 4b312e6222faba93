#!/usr/bin/env tclsh
# khaki-band model parameters from block runs, and the model against the transistor channel

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts setting.tcl]
source [file join $here sections.tcl]
source [file join $here .. scripts text.tcl]
source [file join $here .. fit fit.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable codes {2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # suffix of the card's names, range and quiet level of each mode
    variable modes {l L 0 h H 0 q L 1}
}

proc model::describe {name quiet} {
    return "range $name[expr {$quiet ? " in quiet mode" : ""}]"
}

# one ngspice run in its folder; any error line voids it
# Notes go to stderr and would split the figure lines on stdout, so each has its own file.
proc model::simulate {folder name text} {
    text::save [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]
    cd $here
    set log [text::load [file join $folder $name.log]]
    if {$status} {
        error "ngspice failed on $name.sp ($message), see [file join $folder $name.log]"
    }
    foreach line [split $log\n[text::load [file join $folder $name.err]] \n] {
        if {[regexp -nocase {^\s*error|\merror:} $line]} {
            error "$name.sp: '$line', see [file join $folder $name.log]"
        }
    }
    return $log
}

# the model compiled into the run folder, so no build of another run is loaded
proc model::compile {source folder} {
    set osdi [file join $folder [file rootname [file tail $source]].osdi]
    file delete $osdi
    set log [file join $folder openvaf.log]
    if {[catch {exec openvaf --target_cpu generic $source -o $osdi > $log 2>@1} message]} {
        error "openvaf could not compile $source ($message), see $log"
    }
    if {![file isfile $osdi]} {
        error "openvaf left no $osdi, see $log"
    }
    return $osdi
}

proc model::fill {template map} {
    variable root
    return [string map $map [text::load [file join $root model $template]]]
}

# the channel's own subcircuit without its includes, whose cells come from the netlist
proc model::channel {} {
    variable root
    set lines {}
    foreach line [split [text::load [file join $root ip khaki_band.sp]] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# "word value word value" after a tag, as a dict; lines of the same key add their words
proc model::fields {log tag count} {
    set found {}
    foreach line [split $log \n] {
        set all [regexp -all -inline {\S+} $line]
        if {[lindex $all 0] ne $tag} {
            continue
        }
        set words [lrange $all $count end]
        if {[llength $words] % 2} {
            error "unreadable line '$line'"
        }
        foreach {name value} $words {
            if {![regexp $fit::number $value]} {
                error "no number for $name in '$line'"
            }
        }
        set key [lrange $all 1 [expr {$count - 1}]]
        if {[dict exists $found $key]} {
            set words [dict merge [dict get $found $key] $words]
        }
        dict set found $key $words
    }
    return $found
}

# one tagged line that must be there
proc model::line {log tag count} {
    set found [fields $log $tag $count]
    if {![dict exists $found {}]} {
        error "no '$tag' line"
    }
    return [dict get $found {}]
}

proc model::figure {words name} {
    if {![dict exists $words $name]} {
        error "no $name in '$words'"
    }
    return [dict get $words $name]
}

# out of the buffer with sample high and with sample low, at range L code 8
proc model::buffer {log} {
    set high [line $log level 1]
    set low [line $log trickle 1]
    set pin [line $log pin 1]

    # vgate reaches vbuf through the buffer's own switch, so a wrong pin order shows here
    set step [expr {abs([figure $high vgate] - [figure $high vbuf])}]
    if {$step > 1e-3} {
        error "vgate is [format %.1f [expr {1e3 * $step}]] mV off vbuf with sample high"
    }
    set offset [expr {[figure $high out] - [figure $low out]}]
    if {$offset <= 0} {
        error "out does not fall with sample low (offset $offset V)"
    }
    return [dict create out_dc [figure $high out] trickle_offset $offset \
        out_resistance [figure $pin out_resistance] trickle_resistance [figure $pin trickle_resistance]]
}

# out at code 0, refusing an operating point that a transient stood in for
proc model::powered_down {log} {
    foreach note {{Transient op} {iteration limit} {aborted}} {
        if {[string first $note $log] >= 0} {
            error "the operating point at code 0 did not converge ('$note' in the log)"
        }
    }
    set level [line $log off 1]
    set pin [line $log pin 1]
    return [dict create out_off [figure $level out] off_resistance [figure $pin off_resistance]]
}

# complex columns of a wrdata file: frequency, then real and imaginary of each vector
proc model::columns {path names} {
    set data [dict create]
    set header 1
    foreach line [split [text::load $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$header} {
            set header 0
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        set frequency [lindex $values 0]
        set index 1
        foreach name $names {
            dict lappend data $name $frequency [lindex $values $index] [lindex $values [expr {$index + 1}]]
            incr index 2
        }
    }
    return $data
}

# control lines of one code's sweep, printing "tag mode code f0 F peak P" for node
# Two decades, so a code far off its target still shows its peak. f0 is where the slope of
# the gain crosses zero, so it falls between points.
proc model::sweep {node tag mode name code} {
    set target [dict get [setting::parse $name $code] target_hz]
    return [list \
        "ac dec 200 [expr {$target / 10.0}] [expr {$target * 10.0}]" \
        "let slope = deriv(vdb($node))" \
        "meas ac f0 when slope=0 fall=1" \
        "meas ac peak max vdb($node)" \
        "echo \"$tag $mode $code f0 \$&f0 peak \$&peak\""]
}

# one AC run of c4_core for each code of every mode
proc model::runs {currents vdd} {
    variable modes
    variable codes
    set lines {}
    foreach {mode name quiet} $modes {
        lappend lines "alter vrange dc = [expr {($name eq "H") * $vdd}]" "alter vquiet dc = [expr {$quiet * $vdd}]"
        foreach code $codes {
            lappend lines "alter iidac dc = [dict get $currents $code]" {*}[sweep vo2 core $mode $name $code]
            if {$code == 8} {
                lappend lines \
                    "let stage1 = v(xcore.vo1)" \
                    "let stage2 = v(vo2) / v(xcore.vo1)" \
                    "let follower = v(out) / v(vo2)" \
                    "let input = i(vin)" \
                    "wrdata sections_$mode stage1 stage2 follower input"
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "alter vquiet dc = 0"
    return [join $lines \n]\n
}

# f0 and peak of c4_core at every code of every mode
proc model::core_map {log} {
    variable modes
    variable codes
    set core [fields $log core 3]
    foreach {mode name quiet} $modes {
        foreach code $codes {
            if {![dict exists $core [list $mode $code]]} {
                error "no c4_core figures for [describe $name $quiet] code $code"
            }
            foreach figure {f0 peak} {
                figure [dict get $core [list $mode $code]] $figure
            }
        }
    }
    return $core
}

proc model::blocks {folder header netlist vdd} {
    variable codes

    # bias_dac into c4_core's input diode
    set log [simulate $folder dac [fill dac.sp.in [list @HEADER@ $header @NETLIST@ $netlist @VDD@ $vdd]]]
    set dac [fields $log dac 2]
    set pin [fields $log pin 1]
    if {![dict exists $pin {}]} {
        error "no reference pin figures in [file join $folder dac.log]"
    }
    set pin [dict get $pin {}]
    set sources [fields $log source 2]
    set currents {}
    foreach code $codes {
        if {![dict exists $dac $code]} {
            error "no bias_dac figures for code $code in [file join $folder dac.log]"
        }
        dict set currents $code [dict get $dac $code idac]
    }
    set levels [dict get $dac 8]

    # c4_core at those currents, the references and buffer gate held where bias_dac puts them
    set map [list @HEADER@ $header @NETLIST@ $netlist @VDD@ $vdd @RUNS@ [runs $currents $vdd] \
            @IDAC8@ [dict get $currents 8]]
    foreach name {vref vref1 vref2 vbuf} {
        lappend map @[string toupper $name]@ [dict get $levels $name]
    }
    foreach name {vref vref1 vref2} index {0 1 2} {
        if {![dict exists $sources $index]} {
            error "no source impedance of $name in [file join $folder dac.log]"
        }
        lappend map @R[string toupper $name]@ [dict get $sources $index resistance] \
            @C[string toupper $name]@ [dict get $sources $index capacitance]
    }
    set log [simulate $folder core [fill core.sp.in $map]]
    if {[catch {core_map $log} core]} {
        error "$core in [file join $folder core.log]"
    }
    if {[catch {buffer $log} output]} {
        error "$output in [file join $folder core.log]"
    }
    if {![dict exists $pin iref_resistance]} {
        error "no iref_resistance in [file join $folder dac.log]"
    }

    # the whole channel at code 0, with ngspice's stepping notes from stderr
    set log [simulate $folder off [fill off.sp.in [list @HEADER@ $header @NETLIST@ $netlist @CHANNEL@ [channel]]]]
    if {[catch {powered_down $log\n[text::load [file join $folder off.err]]} off]} {
        error "$off in [file join $folder off.log]"
    }
    return [dict create dac $dac core $core output [dict merge $output $off] pin $pin]
}

# the model card, every figure from the block runs
proc model::card {folder runs} {
    variable codes
    variable modes
    set gains {}
    foreach {stage pair} $fit::capacitors {
        lassign $pair c1 c2
        lappend gains [expr {double($c1) / $c2}]
    }
    lassign $gains gain1 gain2
    set lines [list ".model khaki_band_model khaki_band" "+ gain1=$gain1 gain2=$gain2"]
    set notes {}

    foreach {mode name quiet} $modes {
        set row {}
        foreach code $codes {
            lappend row "f0_$mode$code=[dict get $runs core [list $mode $code] f0]"
        }
        lappend lines "+ [join $row { }]"
    }

    set capacitances {}
    foreach {mode name quiet} $modes {
        set data [columns [file join $folder sections_$mode] {stage1 stage2 follower input}]
        # a third to three times the target, below the parasitic poles of the extracted core
        set target [dict get [setting::parse $name 8] target_hz]
        set core {}
        foreach {frequency a1 b1} [dict get $data stage1] {- a2 b2} [dict get $data stage2] {
            if {$frequency >= $target / 3.0 && $frequency <= $target * 3.0} {
                lappend core $frequency [expr {$a1 * $a2 - $b1 * $b2}] [expr {$a1 * $b2 + $a2 * $b1}]
            }
        }
        set sections [sections::fit $core $gains]
        foreach index {1 2} {
            set row {}
            foreach tau {tau_l tau_h tau_b tau_f} {
                lappend row "${tau}${index}_$mode=[dict get $sections $index $tau]"
            }
            lappend lines "+ [join $row { }]"
        }
        lappend notes "[describe $name $quiet] sections against c4_core at code 8, worst [format %.2f [expr {100 * [dict get $sections worst]}]]%"

        # follower gain and input capacitance at the middle of the code 8 sweep
        set input [dict get $data input]
        set middle [expr {[llength $input] / 6 * 3}]
        lassign [lrange $input $middle [expr {$middle + 2}]] frequency real imaginary
        dict set capacitances $mode [expr {hypot($real, $imaginary) / (2 * acos(-1) * $frequency)}]
        if {$mode eq "l"} {
            lassign [lrange [dict get $data follower] $middle [expr {$middle + 2}]] frequency real imaginary
            set buffer_gain [expr {hypot($real, $imaginary)}]
        }
    }

    set dac [dict get $runs dac 8]
    set resistance [dict get $runs pin iref_resistance]
    set vsg [expr {$::env(SIGNOFF_VDD) - [dict get $dac iref] - $resistance * abs([dict get $dac irefdc])}]
    set output [dict get $runs output]
    lappend lines "+ buffer_gain=$buffer_gain out_dc=[dict get $output out_dc] out_resistance=[dict get $output out_resistance]"
    lappend lines "+ in_capacitance=[dict get $capacitances l] in_capacitance_q=[dict get $capacitances q]"
    lappend lines "+ iref_vsg=$vsg iref_resistance=$resistance"
    lappend lines "+ trickle_offset=[dict get $output trickle_offset] trickle_resistance=[dict get $output trickle_resistance]"
    lappend lines "+ out_off=[dict get $output out_off] off_resistance=[dict get $output off_resistance]"
    return [list [join $lines \n]\n $notes]
}

proc model::agreement {folder header netlist card osdi} {
    variable root
    set log [simulate $folder agreement [fill agreement.sp.in [list @HEADER@ $header @NETLIST@ $netlist \
            @CHANNEL@ [channel] @ROOT@ $root @CARD@ $card @OSDI@ $osdi]]]
    if {[catch {compared $log} found]} {
        error "$found in [file join $folder agreement.log]"
    }
    return $found
}

# f0 of the transistor channel and of the model at range L code 8, quiet low and high
proc model::compared {log} {
    set found [fields $log agreement 2]
    foreach quiet {0 1} {
        if {![dict exists $found $quiet]} {
            error "no agreement figures with quiet [expr {$quiet ? "high" : "low"}]"
        }
        foreach name {f0_channel f0_model} {
            figure [dict get $found $quiet] $name
        }
    }
    return $found
}

# the model alone at every code: its f0 map, and a sweep of each code for the correction fit
proc model::records {folder card vdd osdi} {
    variable modes
    variable codes
    set lines {}
    foreach {mode name quiet} $modes {
        lappend lines "alter vrange dc = [expr {($name eq "H") * $vdd}]" "alter vquiet dc = [expr {$quiet * $vdd}]"
        foreach code $codes {
            foreach bit {0 1 2 3} {
                lappend lines "alter vcode$bit dc = [expr {($code >> $bit) % 2 * $vdd}]"
            }
            set sweep [format sweep_%s%02d $mode $code]
            lappend lines {*}[sweep out map $mode $name $code] \
                "let start = f0 / $fit::span" \
                "let stop = f0 * $fit::span" \
                "set start = \"\$&start\"" \
                "set stop = \"\$&stop\"" \
                "destroy all" \
                "ac dec $fit::per_decade \$start \$stop" \
                "let magnitude = mag(v(out))" \
                "wrdata $sweep magnitude" \
                "destroy all"
        }
    }
    set log [simulate $folder records [fill records.sp.in [list @CARD@ $card @VDD@ $vdd @OSDI@ $osdi \
            @RUNS@ [join $lines \n]]]]
    set map [fields $log map 3]

    set table [list "# the model's f0 map and the correction fit of its sweeps, written by model/generate.tcl (make model)" \
        "# range quiet code target_hz model_f0_hz f0_over_target peak_db fit_f0_hz fit_over_target corrected_code"]
    foreach {mode name quiet} $modes {
        foreach code $codes {
            if {![dict exists $map [list $mode $code]]} {
                error "no model figures for [describe $name $quiet] code $code in [file join $folder records.log]"
            }
            set channel [setting::parse $name $code $quiet]
            set sweep [file join $folder [format sweep_%s%02d $mode $code]]
            set text "# |v(out)| of the model for 1 V at in, [describe $name $quiet] code $code\n[text::load $sweep]"
            text::save $sweep.txt $text
            file delete $sweep
            set found [fit::result $channel [fit::sweep $sweep.txt]]
            set f0 [dict get $map [list $mode $code] f0]
            set target [dict get $channel target_hz]
            lappend table [format "%s %d %2d %6.0f %10.2f %7.4f %6.2f %10.2f %7.4f %2d" $name $quiet $code $target $f0 \
                [expr {$f0 / $target}] [dict get $map [list $mode $code] peak] [dict get $found f0_hz] \
                [dict get $found ratio] [dict get $found corrected]]
        }
    }
    text::save [file join $folder f0_map.txt] [join $table \n]\n
}

proc model::main {} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set, so no corner is given"
        }
    }

    # make model keeps its records, which the testbench never writes
    set keep {}
    if {[info exists ::env(MODEL_RECORDS)] && $::env(MODEL_RECORDS) ne ""} {
        set keep [file normalize $::env(MODEL_RECORDS)]
    }
    set folder $::env(SIGNOFF_DIR)
    cd $folder
    set osdi [compile [file join $root model khaki_band.va] $folder]

    set runs [blocks $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
    lassign [card $folder $runs] text notes
    set card [file join $folder khaki_band_model.spice]
    text::save $card "* generated by model/generate.tcl from block runs at $::env(SIGNOFF_CORNER)\n$text"
    foreach note $notes {
        puts "note: $note"
    }

    # both modes under the same names, each after its own heading line
    set figures [agreement $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $card $osdi]
    set lines {}
    foreach quiet {0 1} {
        set channel [figure [dict get $figures $quiet] f0_channel]
        set own [figure [dict get $figures $quiet] f0_model]
        puts "range L code 8, quiet [expr {$quiet ? "high" : "low"}]"
        puts "channel_f0_hz = $channel"
        puts "model_f0_hz = $own"
        puts "f0_error_pct = [expr {100.0 * abs($own - $channel) / $channel}]"
        lappend lines "corner $::env(SIGNOFF_CORNER) quiet $quiet channel_f0_hz $channel model_f0_hz $own"
    }

    if {$keep ne ""} {
        file mkdir $keep
        file copy -force $card [file join $keep khaki_band_model.spice]
        text::save [file join $keep agreement.txt] [join $lines \n]\n
        records $keep [file join $keep khaki_band_model.spice] $::env(SIGNOFF_VDD) $osdi
        puts "note: records in $keep"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
