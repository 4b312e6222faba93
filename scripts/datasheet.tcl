#!/usr/bin/env tclsh
# make datasheet: doc/datasheet.md and its plots from the last whole signoff runs and the model

package require json
source [file join [file dirname [file normalize [info script]]] results.tcl]
source [file join [file dirname [file normalize [info script]]] setting.tcl]
source [file join [file dirname [file normalize [info script]]] rates.tcl]
source [file join [file dirname [file normalize [info script]]] wiring.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ff_hot}
    variable bands {0 L 1 H}
    variable codes {2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # the model's maps, each with the words that name it
    variable maps {L {range L} H {range H} quiet {range L in quiet mode}}

    # rows of signoff/khaki_band.toml that hold the channel in quiet mode
    variable quiet_rows {f0_quiet f0_quiet_monotonic peak_gain_quiet noise_quiet thd_quiet thd_quiet_margin
        f0_mismatch_quiet_l2 f0_mismatch_quiet_l8 quiet_switch}

    # rows of signoff/khaki_band.toml that hold the detector, with watch high
    variable detect_rows {detect_threshold detect_latency detect_release detect_false detect_false_mismatch
        detect_blanking detect_blanking_mismatch detect_rises_mismatch detect_current}

    # range, code and level of each case of the detthreshold testbench
    variable detect_cases {0 8 0 0 8 3 0 2 0 0 2 3 1 15 0 1 15 3}

    # the detblanking testbench's changes, each with the words of its windows in order
    variable changes {1 {{range L to H} {range H to L}} 2 {{quiet low to high} {quiet high to low}}
        3 {{code 0 to 2}} 4 {{watch rising}}}

    # f0 and peak gain at range H code 8 with quiet high, as "name = value" lines
    variable misuse build/signoff/khaki_band/spec/f0quiet/tt/run.log
}

# the run's report, which must be of the tree as it stands
proc datasheet::report {path} {
    variable root
    set report [json::json2dict [text::load $path]]
    foreach key {verdict inputs checks} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    set changed {}
    dict for {name digest} [dict get $report inputs] {
        set file [file join $root $name]
        if {![file isfile $file] || [lindex [exec sha256sum $file] 0] ne $digest} {
            lappend changed $name
        }
    }
    if {[llength $changed]} {
        error "$path is of another tree ([join [lrange $changed 0 2] {, }] changed since), so signoff must run again"
    }
    return $report
}

proc datasheet::stamp {path} {
    clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1
}

# name, figure and about of each [[spec]] in a configuration
proc datasheet::specs {path} {
    set rows {}
    set inside 0
    foreach line [split [text::load $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {$inside} {
        lappend rows $row
    }
    return $rows
}

# process, supply, temperature and passives of a corner, from the first line of a deck that signoff wrote
proc datasheet::condition {deck} {
    set text [text::load $deck]
    if {![regexp -line {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(?:, res (\w+), cap (\w+))?$} $text \
            -> process vdd temp res cap]} {
        error "$deck names no corner"
    }
    if {$res eq ""} {
        set res nominal
        set cap nominal
    }
    return [list $process $vdd $temp $res $cap]
}

# "range B code N: f0 F Hz" lines of the f0map testbench
proc datasheet::f0map {log} {
    set found {}
    foreach {- band code f0} [regexp -all -inline -line {^range ([01]) code (\d+): f0 (\S+) Hz$} [text::load $log]] {
        dict set found $band $code $f0
    }
    if {[llength [concat {*}[dict values $found]]] != 56} {
        error "$log does not give f0 at all 28 codes"
    }
    return $found
}

proc datasheet::harmonics {log} {
    set levels {}
    foreach {- order power} [regexp -all -inline -line {^harmonic (\d+) (\S+)$} [text::load $log]] {
        lappend levels $order $power
    }
    if {[llength $levels] != 18} {
        error "$log does not give nine harmonics"
    }
    return $levels
}

# the model's own records of one corner, from make model, keyed by map (L, H or quiet) and code
proc datasheet::records {folder} {
    variable maps
    variable codes
    set path [file join $folder f0_map.txt]
    set map {}
    foreach line [split [text::load $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words range quiet code target f0 ratio peak fitted fitted_ratio corrected
        if {[llength $words] != 10 || [lsearch -exact {{L 0} {H 0} {L 1}} [list $range $quiet]] < 0
                || [lsearch -exact $codes $code] < 0 || [lsearch -exact $codes $corrected] < 0} {
            error "$path has a garbled line: $line"
        }
        foreach value [list $target $f0 $ratio $peak $fitted $fitted_ratio] {
            if {![regexp $rates::number $value]} {
                error "$path has a garbled line: $line"
            }
        }
        dict set map [expr {$quiet ? "quiet" : $range}] $code \
            [dict create target $target f0 $f0 ratio $ratio corrected $corrected]
    }
    dict for {name words} $maps {
        if {![dict exists $map $name] || [dict size [dict get $map $name]] != [llength $codes]} {
            error "$path does not hold all 14 codes of $words"
        }
    }
    return $map
}

# "quiet_range 0 code N: f0 F Hz" lines of the f0quiet testbench
proc datasheet::f0map_quiet {log} {
    variable codes
    set found {}
    foreach line [split [text::load $log] \n] {
        if {![string match quiet_range* $line]} {
            continue
        }
        if {![regexp {^quiet_range 0 code (\d+): f0 (\S+) Hz$} $line -> code f0] || ![regexp $rates::number $f0]} {
            error "$log has a garbled quiet line: $line"
        }
        dict set found $code $f0
    }
    foreach code $codes {
        if {![dict exists $found $code]} {
            error "$log gives no f0 in quiet mode at code $code"
        }
    }
    return $found
}

# one "name = value" figure that a run printed exactly once
# ngspice's own meas lines, padded or followed by at=, are not read
proc datasheet::printed {log name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" [text::load $log]]
    if {[llength $values] == 0} {
        error "$log gives no $name"
    }
    if {[llength $values] > 2} {
        error "$log gives $name more than once"
    }
    set value [string trim [lindex $values 1]]
    if {![regexp $rates::number $value]} {
        error "$log gives '$value' as $name"
    }
    return $value
}

# supply current at range L code 8, quiet low and high, from the current testbench
proc datasheet::supply {log} {
    return [dict create low [printed $log idd_l8_ua] high [printed $log idd_quiet_ua]]
}

# frequency and density of a noise spectrum that wrdata wrote, every line checked
proc datasheet::spectrum {path} {
    set rows {}
    foreach line [split [text::load $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![regexp $rates::number [lindex $words 0]]
                || ![regexp $rates::number [lindex $words 1]]} {
            error "$path has a garbled line: $line"
        }
        lappend rows $words
    }
    if {[llength $rows] < 20} {
        error "$path holds [llength $rows] points, too few for a spectrum"
    }
    return $rows
}

# f0 and peak gain at range H code 8 with quiet high
proc datasheet::misuse {path} {
    if {![file isfile $path]} {
        error "no file $path, which must give misuse_f0_hz and misuse_peak_gain_db at range H code 8 with quiet high"
    }
    return [dict create f0 [printed $path misuse_f0_hz] peak [printed $path misuse_peak_gain_db]]
}

proc datasheet::gnuplot {folder name script} {
    text::save [file join $folder $name.gp] $script
    if {[catch {exec gnuplot [file join $folder $name.gp] 2>@1} message]} {
        error "gnuplot failed on $name.gp: $message"
    }
}

proc datasheet::plots {folder run detector model} {
    variable root
    variable corners
    variable bands
    variable codes
    set doc [file join $root doc]
    set style "set terminal pngcairo size 640,400 font 'sans,10'\nset termoption noenhanced\nset grid\nset key outside right\n"

    # response of every code at tt
    set lines {}
    foreach {band name} $bands {
        foreach code $codes {
            set data [file join $run spec f0map tt response_$band$code]
            if {![file isfile $data]} {
                error "no response of range $name code $code in [file dirname $data]"
            }
            lappend lines "'$data' using 1:2 with lines lc rgb '[expr {$band ? "#c0392b" : "#1f618d"}]' notitle"
        }
    }
    gnuplot $folder ac_family "$style
set output '[file join $doc datasheet_ac_family.png]'
set logscale x
set xrange \[60:50000\]
set yrange \[0:40\]
set xlabel 'frequency (Hz)'
set ylabel 'gain, in to out (dB)'
set title 'every code, range L (blue) and H (red), tt'
plot [join $lines {, }]
"

    # f0 over target, transistors and model
    set table {}
    foreach corner $corners {
        set measured [f0map [file join $run spec f0map $corner run.log]]
        set modelled [records [file join $model $corner]]
        foreach {band name} $bands {
            set rows {}
            foreach code $codes {
                set target [dict get [setting::parse $name $code] target_hz]
                lappend rows "[expr {$code + ($band ? 0.15 : -0.15)}] [expr {[dict get $measured $band $code] / $target}]\
                    [dict get $modelled $name $code ratio]"
            }
            text::save [file join $folder ratio_${corner}_$name.txt] [join $rows \n]\n
        }
        set measured [f0map_quiet [file join $run spec f0quiet $corner run.log]]
        set rows {}
        foreach code $codes {
            set target [dict get [setting::parse L $code 1] target_hz]
            lappend rows "$code [expr {[dict get $measured $code] / $target}] [dict get $modelled quiet $code ratio]"
        }
        text::save [file join $folder ratio_${corner}_quiet.txt] [join $rows \n]\n
    }
    set lines {}
    foreach corner $corners colour {#1e8449 #1f618d #c0392b} {
        foreach name {L H quiet} point {7 5 9} title {L H {L quiet}} {
            lappend lines "'[file join $folder ratio_${corner}_$name.txt]' using 1:2 with linespoints pt $point lc rgb '$colour' title '$corner $title'"
            lappend lines "'[file join $folder ratio_${corner}_$name.txt]' using 1:3 with points pt 1 lc rgb '$colour' notitle"
        }
    }
    gnuplot $folder f0_ratio "$style
set output '[file join $doc datasheet_f0_ratio.png]'
set xrange \[1.5:15.5\]
set yrange \[0.75:1.25\]
set xlabel 'code N'
set ylabel 'f0 / target'
set title 'transistors (filled), model (crosses); limits 0.8 and 1.2'
set arrow from 1.5,0.8 to 15.5,0.8 nohead dt 2
set arrow from 1.5,1.2 to 15.5,1.2 nohead dt 2
plot [join $lines {, }]
"

    # input-referred noise at range L code 8
    set lines {}
    foreach corner $corners colour {#1e8449 #1f618d #c0392b} {
        set data [file join $run spec noise $corner noise-spectrum]
        if {![file isfile $data]} {
            error "no noise spectrum in [file dirname $data]"
        }
        lappend lines "'$data' using 1:(\$2*1e9) with lines lc rgb '$colour' title '$corner'"
    }
    # axes and the noise rows' band, shared by both noise plots
    set noise_axes "set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'input-referred noise (nV/sqrt(Hz))'
set arrow from 500, graph 0 to 500, graph 1 nohead dt 2
set arrow from 2000, graph 0 to 2000, graph 1 nohead dt 2
"
    gnuplot $folder noise "$style
set output '[file join $doc datasheet_noise.png]'
set title 'range L code 8, the 10 kOhm source included'
${noise_axes}plot [join $lines {, }]
"

    # input-referred noise at range L code 8 and tt, quiet low and high
    set lines {}
    foreach name {noise-spectrum noise-spectrum-quiet} colour {#1f618d #c0392b} title {{quiet low} {quiet high}} {
        set data [file join $run spec noise tt $name]
        spectrum $data
        lappend lines "'$data' using 1:(\$2*1e9) with lines lc rgb '$colour' title '$title'"
    }
    gnuplot $folder noise_quiet "$style
set output '[file join $doc datasheet_noise_quiet.png]'
set title 'range L code 8, tt, the 10 kOhm source included'
${noise_axes}plot [join $lines {, }]
"

    # harmonics of a tone at f0, 200 mVpp at out
    set lines {}
    foreach corner $corners colour {#1e8449 #1f618d #c0392b} offset {-0.2 0 0.2} {
        set levels [harmonics [file join $run spec thd $corner run.log]]
        set fundamental [lindex $levels 1]
        set rows {}
        foreach {order power} $levels {
            if {$order > 1} {
                lappend rows "[expr {$order + $offset}] [expr {10 * log10($power / $fundamental)}]"
            }
        }
        text::save [file join $folder harmonics_$corner.txt] [join $rows \n]\n
        lappend lines "'[file join $folder harmonics_$corner.txt]' using 1:2:(-120):2 with yerrorbars pt 7 lc rgb '$colour' title '$corner'"
    }
    gnuplot $folder spectrum "$style
set output '[file join $doc datasheet_spectrum.png]'
set xrange \[1.5:9.5\]
set yrange \[-120:-30\]
set xtics 2,1,9
set xlabel 'harmonic of f0'
set ylabel 'level (dBc)'
set title 'range L code 8, a tone at f0 and 200 mVpp at out'
plot [join $lines {, }]
"

    rate_plot $folder $doc $style
    detect_plot $folder $run $detector $doc $style
}

# thresholds of levels 0 and 3 at every corner, the channel's at out and the detector alone's at vo2
proc datasheet::detect_plot {folder run detector doc style} {
    variable corners
    set lines {}
    foreach corner $corners colour {#1e8449 #1f618d #c0392b} {
        set channel [thresholds [file join $run spec detthreshold $corner run.log]]
        set alone [trips [file join $detector spec trip $corner run.log]]
        set rows [lmap level {0 3} {list $level [dict get $channel 0 8 $level] [dict get $alone $level threshold_mvpp]}]
        set data [file join $folder detect_$corner.txt]
        text::save $data [join $rows \n]\n
        lappend lines "'$data' using (\$1-0.1):2 with linespoints pt 7 lc rgb '$colour' title '$corner, channel'"
        lappend lines "'$data' using (\$1+0.1):3 with points pt 5 lc rgb '$colour' title '$corner, detector'"
    }
    set rows [lmap level {0 3} {list $level [nominal $level]}]
    text::save [file join $folder detect_nominal.txt] [join $rows \n]\n
    lappend lines "'[file join $folder detect_nominal.txt]' using 1:2 with points pt 2 ps 2 lc rgb '#000000' title 'nominal'"
    gnuplot $folder detect "$style
set output '[file join $doc datasheet_detect.png]'
set xrange \[-0.5:3.5\]
set xtics ('0 (00)' 0, '3 (11)' 3)
set yrange \[0:*\]
set xlabel 'level (level1 level0)'
set ylabel 'threshold (mVpp)'
set title 'channel at out, range L code 8 (circles), detector alone at vo2 (squares)'
plot [join $lines {, }]
"
}

# supply current against sample rate, from make rates
proc datasheet::rate_plot {folder doc style} {
    variable root
    set found [sample_rates [file join $root build rates rates.txt]]
    set rows [lmap rate $rates::rates {list $rate [dict get $found $rate]}]
    text::save [file join $folder rates.txt] [join $rows \n]\n
    set lowest [lindex $rates::rates 0]
    set highest [lindex $rates::rates end]
    set limit [ceiling sync_current]
    set top [expr {0.5 * ceil(2 * [dict get $found tied] + 1)}]
    gnuplot $folder rates "$style
set output '[file join $doc datasheet_rates.png]'
set logscale x 2
set xrange \[$lowest:$highest\]
set xtics $lowest,2,$highest
set yrange \[0:$top\]
set xlabel 'sample rate (kS/s)'
set ylabel 'supply current (uA)'
set title 'range L code 8, tt, schematic core; limit $limit uA dashed'
set arrow from $lowest,$limit to $highest,$limit nohead dt 2
plot '[file join $folder rates.txt]' using 1:2 with linespoints pt 7 lc rgb '#1f618d' title 'sample pulsed',\
    [dict get $found tied] with lines lc rgb '#c0392b' title 'sample tied high'
"
}

# the README's table under a heading, as it stands
proc datasheet::section {readme heading} {
    set lines {}
    set inside 0
    foreach line [split $readme \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $heading"}]
            continue
        }
        if {$inside && [string match |* $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "the README has no table under $heading"
    }
    return [join $lines \n]
}

# the README's views table and what the model leaves out
proc datasheet::views {readme} {
    append text "[section $readme Views]\n\n"
    append text "The behavioural model is linear Verilog-A with ddt only, as the specification gives it,\n"
    append text "so it has no detector and lacks the pins watch, level0, level1 and detect, and the\n"
    append text "detector is characterised from the transistor runs of this datasheet only.\n\n"
    return $text
}

# the edge that a port rectangle reaches and the position of its centre along that edge
# A wire that ends at a corner touches two edges, and it sits on the one that its narrow end meets.
proc datasheet::place {width height rect} {
    lassign $rect x1 y1 x2 y2
    set slack 0.001
    if {$x1 < -$slack || $y1 < -$slack || $x2 > $width + $slack || $y2 > $height + $slack} {
        return -code error "lies outside the macro"
    }
    set touched {}
    if {abs($x1) <= $slack} {lappend touched left [expr {$y2 - $y1}] [expr {($y1 + $y2) / 2.0}]}
    if {abs($x2 - $width) <= $slack} {lappend touched right [expr {$y2 - $y1}] [expr {($y1 + $y2) / 2.0}]}
    if {abs($y1) <= $slack} {lappend touched bottom [expr {$x2 - $x1}] [expr {($x1 + $x2) / 2.0}]}
    if {abs($y2 - $height) <= $slack} {lappend touched top [expr {$x2 - $x1}] [expr {($x1 + $x2) / 2.0}]}
    set touched [lsort -real -index 1 [lmap {edge span position} $touched {list $edge $span $position}]]
    if {[llength $touched] > 1 && [lindex $touched 0 1] == [lindex $touched 1 1]} {
        return -code error "sits in a corner"
    }
    if {![llength $touched]} {
        return {}
    }
    lassign [lindex $touched 0] edge span position
    return [list $edge $position]
}

# size of MACRO khaki_band in a LEF, and each pin's direction, layer, edge and position in um
proc datasheet::lef {path} {
    set macro khaki_band
    set state outside
    set size {}
    set pins {}
    foreach line [split [text::load $path] \n] {
        set line [regsub -all {\s+} [string trim [regsub {#.*$} $line {}]] " "]
        if {$line eq ""} {
            continue
        }
        set garbled "$path has a garbled line: $line"
        switch -- $state {
            outside {
                if {$line eq "MACRO $macro"} {
                    set state macro
                }
            }
            macro {
                if {$line eq "END $macro"} {
                    set state done
                    break
                } elseif {[regexp {^SIZE\M} $line]} {
                    if {![regexp {^SIZE (\S+) BY (\S+) ;$} $line -> width height]
                            || ![regexp $rates::number $width] || ![regexp $rates::number $height]} {
                        error $garbled
                    }
                    set size [list $width $height]
                } elseif {[regexp {^ORIGIN\M} $line]} {
                    if {![regexp {^ORIGIN (\S+) (\S+) ;$} $line -> x y]
                            || ![regexp $rates::number $x] || ![regexp $rates::number $y]} {
                        error $garbled
                    }
                    # Pin places are measured from the lower left corner of SIZE, which a nonzero ORIGIN moves.
                    if {$x != 0 || $y != 0} {
                        error "$path places MACRO $macro at ORIGIN $x $y, and only 0 0 is read"
                    }
                } elseif {[regexp {^PIN (\S+)$} $line -> pin]} {
                    if {[dict exists $pins $pin]} {
                        error "$path gives pin $pin more than once"
                    }
                    dict set pins $pin {direction {} rects {}}
                    set state pin
                } elseif {$line eq "OBS"} {
                    set state obstruction
                } elseif {[regexp {^(PIN|END)\M} $line]} {
                    error $garbled
                }
            }
            pin {
                if {$line eq "END $pin"} {
                    set state macro
                } elseif {[regexp {^DIRECTION\M} $line]} {
                    if {![regexp {^DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU)( TRISTATE)? ;$} $line -> direction]} {
                        error $garbled
                    }
                    dict set pins $pin direction [string tolower $direction]
                } elseif {$line eq "PORT"} {
                    set layer {}
                    set state port
                } elseif {[regexp {^(PIN|END|MACRO)\M} $line]} {
                    error $garbled
                }
            }
            port {
                if {$line eq "END"} {
                    set state pin
                } elseif {[regexp {^LAYER\M} $line]} {
                    if {![regexp {^LAYER (\S+) ;$} $line -> layer]} {
                        error $garbled
                    }
                } elseif {[regexp {^RECT\M} $line]} {
                    if {$layer eq "" || ![regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;$} $line -> x1 y1 x2 y2]
                            || [lsearch -not -regexp [list $x1 $y1 $x2 $y2] $rates::number] >= 0} {
                        error $garbled
                    }
                    dict with pins $pin {
                        lappend rects [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                    }
                } elseif {[regexp {^(PIN|END|MACRO|PORT)\M} $line]} {
                    error $garbled
                }
            }
            obstruction {
                if {$line eq "END"} {
                    set state macro
                }
            }
        }
    }
    if {$state eq "outside"} {
        error "$path has no MACRO $macro"
    }
    if {$state ne "done"} {
        error "$path ends inside MACRO $macro"
    }
    if {![llength $size]} {
        error "$path gives MACRO $macro no SIZE"
    }
    if {![dict size $pins]} {
        error "$path gives MACRO $macro no pins"
    }

    lassign $size width height
    set placed {}
    dict for {pin found} $pins {
        if {![llength [dict get $found rects]]} {
            error "$path gives pin $pin no PORT rectangle"
        }
        if {[dict get $found direction] eq ""} {
            error "$path gives pin $pin no DIRECTION"
        }
        set places {}
        foreach rect [dict get $found rects] {
            if {[catch {place $width $height [lrange $rect 1 end]} where]} {
                error "$path: pin $pin $where"
            }
            if {[llength $where]} {
                lappend places [list [lindex $rect 0] {*}$where]
            }
        }
        if {![llength $places]} {
            error "$path: pin $pin reaches no edge of the macro"
        }
        if {[llength [lsort -unique [lmap item $places {lindex $item 1}]]] > 1} {
            error "$path: pin $pin reaches more than one edge"
        }
        lassign [lindex $places 0] layer edge position
        dict set placed $pin [dict create direction [dict get $found direction] layer $layer edge $edge position $position]
    }
    return [dict create width $width height $height pins $placed]
}

# the macro's size, pins and picture, and the wiring capacitance that it adds, from the extractions in folder
proc datasheet::macro {lef project folder} {
    variable root
    set picture [file join $root doc khaki_band_layout.png]
    if {![file isfile $picture]} {
        error "no picture $picture, which make layout draws"
    }
    set found [lef $lef]
    set rows [wiring::rows $project $folder]
    set extraction [file join $folder khaki_band.spice]

    append text "## Macro\n\n"
    append text "The four blocks are placed in one drawn macro, khaki_band, by layout/khaki_band.tcl,\n"
    append text "which writes build/layout/khaki_band.gds and its abstract, build/layout/khaki_band.lef.\n"
    set size "[format %.3f [dict get $found width]] um wide and [format %.3f [dict get $found height]] um high"
    append text "The macro is $size.\n"
    append text "Each pin is a wire that ends at an edge of the macro. The table gives each pin's\n"
    append text "direction, its edge, the position of its centre along that edge and its layer, from\n"
    append text "the LEF of [stamp $lef]. Positions are measured from the lower left corner,\n"
    append text "upward on the left and right edges and to the right on the top and bottom edges.\n\n"
    append text "| Pin | Direction | Edge | Position (um) | Layer |\n|---|---|---|---|---|\n"
    dict for {pin place} [dict get $found pins] {
        dict with place {
            append text "| $pin | $direction | $edge | [format %.2f $position] | $layer |\n"
        }
    }
    append text "\n!\[khaki_band layout\](khaki_band_layout.png)\n\n"
    append text "The drawn macro, from `make layout`.\n\n"

    lassign [lindex $rows 0] net total blocks added
    append text "### Wiring capacitance\n\n"
    append text "Wire on vo2 lowers f0, so vo2 is drawn at minimum width and runs straight from the\n"
    append text "core down to the detector, and the buffer's input joins it from the side. The macro\n"
    append text "adds [format %.1f $added] fF to vo2, on top of the [format %.1f $blocks] fF of the blocks' own\n"
    append text "layouts, so vo2 carries [format %.1f $total] fF in all. Each figure sums a net's capacitance to\n"
    append text "ground and to every other net, from the extractions of `make extracted`\n"
    append text "(build/extracted/khaki_band.spice of [stamp $extraction]). The other nets that join\n"
    append text "two or more blocks are given below.\n\n"
    append text "| Net | Blocks | Blocks' own (fF) | Added by the macro (fF) | Total (fF) |\n|---|---|---|---|---|\n"
    set others 0
    foreach row [lrange $rows 1 end] {
        lassign $row net total blocks added names
        if {[llength [split $names ,]] < 2} {
            continue
        }
        append text "| $net | [string map {, {, }} $names] | [format %.1f $blocks] | [format %.1f $added] | [format %.1f $total] |\n"
        incr others
    }
    if {!$others} {
        error "$extraction has no net other than vo2 that joins two blocks"
    }
    return "$text\n"
}

# the characteristics table: signoff's rows with the netlist that each figure comes from
proc datasheet::characteristics {channel core detector macro} {
    variable root
    set sources {}
    foreach path {signoff/khaki_band.limits.toml signoff/khaki_band.toml signoff/c4_core.limits.toml
            signoff/detector.limits.toml signoff/khaki_band_macro.limits.toml} {
        foreach row [specs [file join $root $path]] {
            if {![dict exists $row about] || ![dict exists $row figure]} {
                continue
            }
            set bench [lindex [split [dict get $row figure] .] 0]
            if {[dict exists $results::sources [dict get $row about]]} {
                set source [dict get $results::sources [dict get $row about]]
            } elseif {$bench eq "model"} {
                set source "model against transistors"
            } elseif {$path eq "signoff/c4_core.limits.toml"} {
                set source "c4_core alone, extracted"
            } elseif {$path eq "signoff/detector.limits.toml"} {
                set source "detector alone, extracted"
            } elseif {$path eq "signoff/khaki_band_macro.limits.toml"} {
                set source "macro, extracted flat"
            } else {
                set source "transistors"
            }
            dict set sources [dict get $row about] $source
        }
    }
    set lines {
        "| Row | Limit | Worst | Unit | Corner | Least | Greatest | Source | Status |"
        "|---|---|---|---|---|---|---|---|---|"
    }
    foreach table [list $channel $core $detector $macro] {
        foreach row [lrange [split [results::table $table] \n] 2 end] {
            set cells [lrange [split $row |] 1 end-1]
            set about [string trim [lindex $cells 0]]
            if {![dict exists $sources $about]} {
                error "no source for the row '$about' of $table"
            }
            set status [string map {{ on the schematic} {}} [string trim [lindex $cells 7]]]
            lappend lines "|[join [lrange $cells 0 6] |]| [dict get $sources $about] | $status |"
        }
    }
    return [join $lines \n]
}

# signoff/pending as a table, each row's reason as it stands
proc datasheet::pending {} {
    variable root
    set lines {"| Item | Reason |" "|---|---|"}
    foreach line [split [string trim [text::load [file join $root signoff pending]]] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            lappend lines "| $key | [string map {| /} $reason] |"
        }
    }
    return [join $lines \n]
}

proc datasheet::corners {run} {
    variable corners
    set lines {"| Corner | Process | vdd | Temperature | Resistors | Capacitors |" "|---|---|---|---|---|---|"}
    foreach corner $corners {
        lassign [condition [file join $run spec f0map $corner run.sp]] process vdd temp res cap
        lappend lines "| $corner | $process | $vdd V | $temp C | $res | $cap |"
    }
    return [join $lines \n]
}

# corrected code of every code at each corner, from the model's sweeps
proc datasheet::corrections {model} {
    variable corners
    variable codes
    set lines [list "| Range | Corner | [join $codes { | }] |" "|---|---|[string repeat ---| [llength $codes]]"]
    foreach name {L H quiet} label {L H {L, quiet high}} {
        foreach corner $corners {
            set map [records [file join $model $corner]]
            set row [lmap code $codes {dict get $map $name $code corrected}]
            lappend lines "| $label | $corner | [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

# the model testbench's figures under each of its "range L code 8, quiet low" and "quiet high" lines
proc datasheet::compared {log} {
    set found {}
    set mode {}
    foreach line [split [text::load $log] \n] {
        if {[regexp {^range L code 8, quiet (low|high)$} $line -> mode]} {
            continue
        }
        if {[regexp {^(channel_f0_hz|model_f0_hz|f0_error_pct) = (.*)$} $line -> name value]} {
            set value [string trim $value]
            if {$mode eq ""} {
                error "$log gives $name = $value under no quiet level"
            }
            if {![regexp $rates::number $value]} {
                error "$log gives '$value' as $name with quiet $mode"
            }
            dict set found $mode $name $value
        }
    }
    foreach mode {low high} {
        foreach name {channel_f0_hz model_f0_hz f0_error_pct} {
            if {![dict exists $found $mode $name]} {
                error "$log gives no $name with quiet $mode"
            }
        }
    }
    return $found
}

# figures of the model testbench at each corner of the whole run
proc datasheet::agreement {run} {
    variable corners
    set lines {"| Corner | quiet | Transistors f0 (Hz) | Model f0 (Hz) | Error (%) |" "|---|---|---|---|---|"}
    foreach corner $corners {
        set found [compared [file join $run spec model $corner command.log]]
        foreach mode {low high} {
            set row [list $corner $mode]
            foreach name {channel_f0_hz model_f0_hz f0_error_pct} {
                lappend row [format [expr {$name eq "f0_error_pct" ? "%.3f" : "%.1f"}] [dict get $found $mode $name]]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

# offset_lsb after each "range B code N" line of the sync testbench
proc datasheet::offsets {log} {
    set found {}
    set setting {}
    foreach line [split [text::load $log] \n] {
        if {[regexp {^range ([01]) code (\d+),} $line -> band code]} {
            set setting [list $band $code]
        } elseif {[regexp {^offset_lsb = (.*)$} $line -> value]} {
            set value [string trim $value]
            if {$setting eq ""} {
                error "$log gives offset_lsb = $value for no setting"
            }
            if {![regexp $rates::number $value]} {
                error "$log gives '$value' as offset_lsb at range [lindex $setting 0] code [lindex $setting 1]"
            }
            dict set found {*}$setting $value
            set setting {}
        }
    }
    foreach {band code} {0 2 0 8 1 15} {
        if {![dict exists $found $band $code]} {
            error "$log gives no offset_lsb at range $band code $code"
        }
    }
    return $found
}

proc datasheet::offset_table {run} {
    variable corners
    set lines [list "| Range and code | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    set found {}
    foreach corner $corners {
        dict set found $corner [offsets [file join $run spec sync $corner run.log]]
    }
    foreach {band code} {0 2 0 8 1 15} {
        set row [lmap corner $corners {format %.2f [dict get $found $corner $band $code]}]
        lappend lines "| [expr {$band ? "H" : "L"}] $code | [join $row { | }] |"
    }
    return [join $lines \n]
}

# supply current with sample pulsed at 4 kS/s at each corner, from the syncsupply testbench
proc datasheet::sync_supply {run} {
    variable corners
    set row [lmap corner $corners {format %.3f [printed [file join $run spec syncsupply $corner run.log] idd_ua]}]
    return [join [list "| Corner | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]" \
        "| Supply at 4 kS/s (uA) | [join $row { | }] |"] \n]
}

# the about of each named row of signoff/khaki_band.toml
proc datasheet::abouts {} {
    variable root
    set abouts {}
    foreach row [specs [file join $root signoff khaki_band.toml]] {
        if {[dict exists $row name] && [dict exists $row about]} {
            dict set abouts [dict get $row name] [dict get $row about]
        }
    }
    return $abouts
}

# the rows that a section points to must be in the run's table, those of both modes unless named
proc datasheet::mode_rows {table {names {sync_settling sync_current sync_current_corners powerdown_current wake}}} {
    set abouts [abouts]
    set present {}
    foreach row [lrange [split [results::table $table] \n] 2 end] {
        lappend present [string trim [lindex [split $row |] 1]]
    }
    foreach name $names {
        if {![dict exists $abouts $name]} {
            error "signoff/khaki_band.toml has no row $name"
        }
        if {[dict get $abouts $name] ni $present} {
            error "$table has no row $name"
        }
    }
}

# the max of a row of signoff/khaki_band.toml, which specs does not read
proc datasheet::ceiling {name} {
    variable root
    set path [file join $root signoff khaki_band.toml]
    foreach block [lrange [split [string map {{[[} \x00} [text::load $path]] \x00] 1 end] {
        if {[regexp {^spec\]\]} $block] && [regexp -line "^name = \"$name\"\$" $block]
                && [regexp -line {^max = (\S+)$} $block -> max]} {
            return $max
        }
    }
    error "$path gives no maximum for $name"
}

# rate and current of each line of make rates, and the tied line
proc datasheet::sample_rates {path} {
    set found {}
    foreach line [split [text::load $path] \n] {
        if {[regexp {^(\S+)\s+(\S+)$} $line -> rate current] && [regexp $rates::number $current]} {
            dict set found $rate $current
        }
    }
    foreach rate [list {*}$rates::rates tied] {
        if {![dict exists $found $rate]} {
            set what [expr {$rate eq "tied" ? "with sample tied high" : "at $rate kS/s"}]
            error "$path gives no current $what, so make rates must run again"
        }
    }
    return $found
}

proc datasheet::modes {run} {
    variable root
    set path [file join $root build rates rates.txt]
    sample_rates $path
    mode_rows [file join $run spec table.md]
    set lead $rates::lead_us
    set high [expr {$lead + 2}]
    set lowest [lindex $rates::rates 0]
    set highest [lindex $rates::rates end]
    set period [format %g [expr {1000.0 / $highest}]]
    set low [format %g [expr {$period - $high}]]

    append text "## Sample-synchronous buffer and power-down\n\n"
    append text "The buffer's current source is split into 2 trickle units, biased from vbuf at all\n"
    append text "times, and 59 gated units on vgate. A high level on sample connects vgate to vbuf and\n"
    append text "a low level holds vgate at vdd, so the gated units conduct only while sample is high.\n\n"
    append text "| sample | Units biased | out |\n|---|---|---|\n"
    append text "| high | all 61 | at its normal DC level |\n"
    append text "| low | the 2 trickle units | about 0.2 V lower |\n\n"
    append text "The stages and the references are biased in both states, so only the buffer's\n"
    append text "current follows sample. Every row of the characteristics table other than those of\n"
    append text "these modes and of the detector is held with sample tied high, and the detector's\n"
    append text "rows are held with sample low. At each rising edge of sample the gate\n"
    append text "charge of the gated units lifts vbuf by about 27 mV at ss_cold, and the 50 nA bias\n"
    append text "diode takes this step off again, which is why sample must rise ahead of the\n"
    append text "acquisition.\n"
    append text "The host drives sample as follows:\n\n"
    append text "1. Drive sample from an output of the timer that triggers the ADC, set to rise\n"
    append text "   t_lead = $lead us before each trigger.\n"
    append text "2. Precharge the ADC's sample capacitor to vdd and acquire for 2 us from the\n"
    append text "   trigger, as with sample tied high.\n"
    append text "3. Lower sample when the acquisition ends, so that it is high for $high us of each\n"
    append text "   period.\n"
    append text "4. Run the ADC at $lowest kS/s to $highest kS/s, the span of the plot below. At $highest kS/s\n"
    append text "   the $period us period still leaves sample low for $low us. With a period of $high us\n"
    append text "   or less sample would never fall, so it is then tied high instead.\n\n"
    append text "The rows of both modes are in the characteristics table above. They are the error\n"
    append text "of each held sample with sample pulsed (sync_settling), the supply current with\n"
    append text "sample pulsed at 4 kS/s (sync_current at tt, sync_current_corners at every corner),\n"
    append text "the supply current at code 0 (powerdown_current) and the time to wake from code 0\n"
    append text "(wake).\n\n"
    append text "Samples held with sample pulsed differ from those of a channel with sample tied\n"
    append text "high by an offset, and sync_settling bounds each sample's spread around it. The\n"
    append text "table gives the offset in LSB of vdd/4096 at each corner, as the mean of pulsed less\n"
    append text "tied over the four compared samples of the sync testbench of the khaki_band run\n"
    append text "above (4 kS/s, a tone at f0). Firmware that mixes samples taken both ways must\n"
    append text "allow for it.\n\n"
    append text "[offset_table $run]\n\n"
    append text "Supply current at range L code 8 with sample pulsed at 4 kS/s at each corner, from\n"
    append text "the syncsupply testbench of the khaki_band run above (the rows sync_current and\n"
    append text "sync_current_corners, reference current excluded):\n\n"
    append text "[sync_supply $run]\n\n"
    append text "!\[supply current against sample rate\](datasheet_rates.png)\n\n"
    append text "Supply current at range L code 8 with the input idle, against the sample rate, with\n"
    append text "sample driven as above. The figures come from `make rates` (build/rates/rates.txt of\n"
    append text "[stamp $path]), which simulates the whole channel at tt with the schematic core\n"
    append text "and averages the current over four whole periods after two, with the reference\n"
    append text "current excluded. The current rises with the rate because the gated units run for\n"
    append text "$high us of every period. The solid line is the current with sample tied high, and the\n"
    append text "dashed line is the limit of sync_current, which is held at 4 kS/s.\n\n"
    append text "With every code pin low (code 0) every bias branch stops. The DAC's legs carry no\n"
    append text "code current, the idac offset, buffer, vref and detector taps are switched off, and\n"
    append text "vbuf and vgate are pulled to vdd, so the buffer is off whatever sample does. The supply\n"
    append text "current is then the powerdown_current row, reference current excluded. Leaving\n"
    append text "code 0 is a power-up of the references, so out must be ignored for the time of the\n"
    append text "wake row after the code pins change. That row was simulated from code 0 to code 2\n"
    append text "in range L with the reference current flowing throughout.\n\n"
    return $text
}

# the quiet rows of the run's table, each with its worst figure and where it was found
proc datasheet::quiet_table {table} {
    variable quiet_rows
    set abouts [abouts]
    set found {}
    foreach row [lrange [split [results::table $table] \n] 2 end] {
        set cells [lmap cell [lrange [split $row |] 1 end-1] {string trim $cell}]
        dict set found [lindex $cells 0] $cells
    }
    set lines {"| Row | Limit | Worst | Unit | Corner |" "|---|---|---|---|---|"}
    foreach name $quiet_rows {
        if {![dict exists $abouts $name]} {
            error "signoff/khaki_band.toml has no row $name"
        }
        if {![dict exists $found [dict get $abouts $name]]} {
            error "$table has no row $name"
        }
        lassign [dict get $found [dict get $abouts $name]] about limit worst unit where
        if {![regexp $rates::number $worst]} {
            error "$table gives '$worst' as the worst figure of $name"
        }
        lappend lines "| $about | $limit | $worst | $unit | $where |"
    }
    return [join $lines \n]
}

proc datasheet::quiet {run} {
    variable root
    variable misuse
    set supply [supply [file join $run spec current tt run.log]]
    set path [file join $root $misuse]
    set wrong [misuse $path]
    set default [dict get [f0map [file join $run spec f0map tt run.log]] 1 8]

    append text "## Quiet mode\n\n"
    append text "In range L a high level on quiet switches a second cell into stage 1, beside the\n"
    append text "first. The cell has four times the first cell's C1 and C2, three times its forward\n"
    append text "OTA segment and twice its feedback segment, so stage 1 keeps its C1/C2 and range L\n"
    append text "keeps its f0 map, while the input-referred noise falls. A load bank on vo1,\n"
    append text "switched with the cell, stands in for stage 2's C1 and the wiring of vo1, which do\n"
    append text "not grow with the cell. The bank lengthens stage 1's tau_H, so the feedback gets\n"
    append text "less than its share and tau_L grows by 5/3, which keeps the forward loop's phase\n"
    append text "margin. With quiet low the cell's vo1 plates are\n"
    append text "held at vdd, its v1 plates about a threshold above vss, and its bias legs are\n"
    append text "switched off, and the channel is the default one. Its C1 bank still loads in, so\n"
    append text "the input sees about 40 pF in both modes.\n\n"
    append text "| quiet | Stage 1 | Supply current at range L code 8, tt |\n|---|---|---|\n"
    append text "| low | first cell | [format %.3f [dict get $supply low]] uA |\n"
    append text "| high | both cells | [format %.3f [dict get $supply high]] uA |\n\n"
    append text "The supply currents come from the current testbench of the khaki_band run above,\n"
    append text "with the input idle and the reference current excluded.\n\n"
    append text "The host may raise quiet in range L when the lower noise is worth the extra current,\n"
    append text "and must ignore out for the time of the quiet_switch row after each change of\n"
    append text "quiet. Every row of the characteristics table is held with quiet tied low except\n"
    append text "the quiet rows, which hold the channel with quiet high and are repeated here, and\n"
    append text "detect_blanking, which changes quiet.\n\n"
    append text "[quiet_table [file join $run spec table.md]]\n\n"
    append text "!\[input-referred noise, quiet low and high\](datasheet_noise_quiet.png)\n\n"
    append text "Input-referred noise density at range L code 8 and tt, with quiet low and high, from\n"
    append text "the .noise analyses of the noise testbench of the khaki_band run above. The noise\n"
    append text "and noise_quiet rows integrate it from 500 Hz to 2 kHz (dashed).\n\n"
    append text "### Quiet high in range H\n\n"
    append text "The quiet pin is a range-L pin and must be held low in range H. There the cell's\n"
    append text "plate switches still join its capacitors to stage 1, while the switch in the quiet\n"
    append text "tails' supply, gated by range, leaves its OTA segments unbiased. With quiet high at\n"
    append text "range H code 8 and tt, f0 is\n"
    append text "[format %.1f [dict get $wrong f0]] Hz against [format %.1f $default] Hz with quiet low, and the peak gain\n"
    append text "is [format %.2f [dict get $wrong peak]] dB. These figures come from $misuse of [stamp $path].\n\n"
    return $text
}

# the figures under each case line of a log, keyed by the case's words and values
# A case line matches pattern, and its groups follow words, so a case reads "level 3" in messages.
proc datasheet::cases {log pattern words names} {
    set found {}
    set label {}
    foreach line [split [text::load $log] \n] {
        set match [regexp -inline $pattern $line]
        if {[llength $match]} {
            set label [join [lmap word $words value [lrange $match 1 end] {list $word $value}]]
            if {[dict exists $found $label]} {
                error "$log gives $label more than once"
            }
            dict set found $label {}
            continue
        }
        foreach name $names {
            if {![regexp "^$name = (\\S*)\\s*\$" $line -> value]} {
                continue
            }
            if {$label eq ""} {
                error "$log gives $name = $value under no case"
            }
            if {[dict exists $found $label $name]} {
                error "$log gives $name more than once at $label"
            }
            if {![regexp $rates::number $value]} {
                error "$log gives '$value' as $name at $label"
            }
            dict set found $label $name $value
        }
    }
    dict for {label figures} $found {
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "$log gives no $name at $label"
            }
        }
    }
    return $found
}

proc datasheet::nominal {level} {
    expr {25 * ($level + 1)}
}

# threshold_mvpp of each case of the detthreshold testbench, keyed by range (0 or 1), code and level
proc datasheet::thresholds {log} {
    variable detect_cases
    set found [cases $log {^range ([01]) code (\d+) level ([0-3]): } {range code level} threshold_mvpp]
    set thresholds {}
    foreach {band code level} $detect_cases {
        set label "range $band code $code level $level"
        if {![dict exists $found $label]} {
            error "$log gives no threshold_mvpp at $label"
        }
        dict set thresholds $band $code $level [dict get $found $label threshold_mvpp]
    }
    if {[dict size $found] != [llength $detect_cases] / 3} {
        error "$log gives a case other than those of the datasheet"
    }
    return $thresholds
}

# threshold_mvpp and threshold_ratio of levels 0 and 3 at vo2, from the detector run's trip testbench
proc datasheet::trips {log} {
    set found [cases $log {^level (\d+): } level {threshold_mvpp threshold_ratio}]
    set trips {}
    foreach level {0 3} {
        if {![dict exists $found "level $level"]} {
            error "$log gives no threshold_mvpp at level $level"
        }
        dict set trips $level [dict get $found "level $level"]
    }
    if {[dict size $found] != 2} {
        error "$log gives a level other than 0 and 3"
    }
    return $trips
}

# latency_ms and release_ms of levels 0 and 3 from the detlatency testbench
proc datasheet::latencies {log} {
    set found [cases $log {^level ([0-3]), burst } level {latency_ms release_ms}]
    set latencies {}
    foreach level {0 3} {
        if {![dict exists $found "level $level"]} {
            error "$log gives no latency_ms at level $level"
        }
        dict set latencies $level [dict get $found "level $level"]
    }
    if {[dict size $found] != 2} {
        error "$log gives a level other than 0 and 3"
    }
    return $latencies
}

# blanking_ms of each window of each change of the detblanking testbench, in the order of the windows
proc datasheet::blanking {log} {
    variable changes
    set found [cases $log {^change ([1-4]) at (\S+) s, detect high during the window: \S+$} {change at} blanking_ms]
    set windows {}
    dict for {label figures} $found {
        dict lappend windows [lindex $label 1] [dict get $figures blanking_ms]
    }
    dict for {change names} $changes {
        set given [expr {[dict exists $windows $change] ? [llength [dict get $windows $change]] : 0}]
        if {$given < [llength $names]} {
            error "$log gives no blanking_ms for [lindex $names $given] (change $change)"
        }
        if {$given > [llength $names]} {
            error "$log gives more windows of change $change than the datasheet expects"
        }
    }
    return $windows
}

# idd_na and watching_ua without a tone and with the tone of the lowest threshold, from the detsupply testbench
proc datasheet::watching {log} {
    set found [cases $log {^tone (\S+) V at the input, detect \S+ V on average$} tone {idd_na watching_ua}]
    if {[dict size $found] != 2} {
        error "$log does not give exactly two tones, none and then the lowest threshold's"
    }
    lassign [dict keys $found] silent tone
    if {[lindex $silent 1] ne "0"} {
        error "$log does not begin with the case without a tone"
    }
    return [dict create silent [dict get $found $silent] tone [dict get $found $tone]]
}

# one reader's figures from a testbench's log at every corner of the run
proc datasheet::by_corner {run bench reader} {
    variable corners
    set found {}
    foreach corner $corners {
        dict set found $corner [$reader [file join $run spec $bench $corner run.log]]
    }
    return $found
}

proc datasheet::threshold_table {run} {
    variable corners
    variable detect_cases
    set found [by_corner $run detthreshold thresholds]
    set lines [list "| Range and code | Level | Nominal | [join $corners { | }] |" "|---|---|---|[string repeat ---| [llength $corners]]"]
    foreach {band code level} $detect_cases {
        set row [lmap corner $corners {format %.1f [dict get $found $corner $band $code $level]}]
        lappend lines "| [expr {$band ? "H" : "L"}] $code | $level | [nominal $level] | [join $row { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::trip_table {detector} {
    variable corners
    set found [by_corner $detector trip trips]
    set lines [list "| Level | Nominal | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
    foreach level {0 3} {
        set row [lmap corner $corners {format %.1f [dict get $found $corner $level threshold_mvpp]}]
        lappend lines "| $level | [nominal $level] | [join $row { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::latency_table {run} {
    variable corners
    set found [by_corner $run detlatency latencies]
    set lines [list "| Level | Time | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
    foreach level {0 3} {
        foreach name {latency_ms release_ms} word {{latency (ms)} {release (ms)}} {
            set row [lmap corner $corners {format %.2f [dict get $found $corner $level $name]}]
            lappend lines "| $level | $word | [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

proc datasheet::blanking_table {run} {
    variable corners
    variable changes
    set found [by_corner $run detblanking blanking]
    set lines [list "| Change | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    dict for {change names} $changes {
        set index 0
        foreach name $names {
            set row [lmap corner $corners {format %.1f [lindex [dict get $found $corner $change] $index]}]
            lappend lines "| $name | [join $row { | }] |"
            incr index
        }
    }
    return [join $lines \n]
}

proc datasheet::watching_table {run} {
    set found [watching [file join $run spec detsupply tt run.log]]
    set lines {"| Input | Added by watch (nA) | Supply with watch high (uA) |" "|---|---|---|"}
    foreach key {silent tone} input {idle {25 mVpp at out, at f0}} {
        set figures [dict get $found $key]
        lappend lines "| $input | [format %.1f [dict get $figures idd_na]] | [format %.3f [dict get $figures watching_ua]] |"
    }
    return [join $lines \n]
}

proc datasheet::detector {run detector} {
    variable detect_rows
    mode_rows [file join $run spec table.md] $detect_rows

    append text "## Band-energy detector\n\n"
    append text "The detector watches vo2, stage 2's output, and holds detect high while the band at\n"
    append text "out carries a tone above a threshold that level0 and level1 select. It lets the host\n"
    append text "stop its ADC and sleep until there is something to convert.\n\n"
    append text "A pfet pair on a 9.2 nA tail, its wells tied to the tail, compares vo2 with a gate\n"
    append text "that a slow servo holds near vo2's DC level, and an nfet mirror forms their signed\n"
    append text "difference current once. Each side of the pair is two series halves of w = 0.42 um and\n"
    append text "l = 2.5 um, and each side of the mirror two series halves of w = 1 um and l = 2 um.\n"
    append text "Both are drawn interleaved ABBA with a dummy at each end.\n\n"
    append text "A class-AB rectifier passes each half of the difference current into a near-minimum\n"
    append text "diode. Its pfet and nfet halves each idle near 26 pA, set by a replica, so the\n"
    append text "rectifier has little dead zone at the zero crossings. Copies of both halves charge a\n"
    append text "5.9 pF MIM integrator, which a threshold current of nfet legs discharges. A\n"
    append text "current-starved inverter, limited to 0.42 nA, with a latch of 0.21 nA on its output,\n"
    append text "turns the integrator's crossing into a node at a rail, and that node drives the output\n"
    append text "inverter. The threshold legs are 0.21 nA units, two of them always on, two behind\n"
    append text "level0 and four behind level1. Hysteresis legs of half as much join them while\n"
    append text "detect is low and are switched off while it is high, so detect falls at a lower\n"
    append text "amplitude than it rises.\n\n"
    append text "| level1 | level0 | Level | Threshold legs | Hysteresis legs | Nominal threshold at out (mVpp) |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach level {0 1 2 3} {
        append text "| [expr {$level >> 1}] | [expr {$level & 1}] | $level | [expr {2 * ($level + 1)}] |\
            [expr {$level + 1}] | [nominal $level] |\n"
    }
    append text "\nThe servo copies each half of the rectified current at full size and divides it by\n"
    append text "a hundred, through ten parallel units into ten in series, onto a 9.1 pF MIM\n"
    append text "capacitor on the pair's second gate. Its corner lies under 25 Hz, a tenth of f0 at\n"
    append text "range L code 2, so it nulls the offsets of the pair, the mirror and stage 2 and\n"
    append text "leaves the band alone.\n\n"
    append text "bias_dac feeds the detector from a tap of four of its pfet units, 1.68 nA at 27 C and\n"
    append text "PTAT like iref. The tap passes the four parallel code switches and then an nfet gated\n"
    append text "by watch into the detector's eight-unit nfet diode, whose gate is vdet. A static hold\n"
    append text "gate is pulled high by a pfet gated by watch in parallel with four series pfets gated\n"
    append text "by the code pins, and pulled low by an nfet gated by watch in series with four\n"
    append text "parallel nfets gated by the code pins. While watch is low or at code 0 it holds the\n"
    append text "integrator at vss, the servo's gate at vraw (vref's level ahead of its filter) and\n"
    append text "the comparator's output at vdd,\n"
    append text "so detect is low, and with its tap off the detector draws nothing. With watch tied\n"
    append text "low the channel is the specification's. Every row of the characteristics table other than the\n"
    append text "detector's own is held with watch tied low.\n\n"
    append text "The host uses the detector as follows:\n\n"
    append text "1. Set range, code, quiet, level0 and level1.\n"
    append text "2. Raise watch.\n"
    append text "3. Drive sample low, stop the ADC and sleep.\n"
    append text "4. Take a rising edge of detect as the wake-up interrupt, ignoring edges within the\n"
    append text "   blanking time of the last change (table below).\n"
    append text "5. Pulse sample and convert as in the sample-synchronous mode.\n\n"
    append text "A change of range or quiet either way, a change from code 0 and the rising edge of\n"
    append text "watch each disturb vo2 or the detector's own state, so detect must be ignored for the\n"
    append text "blanking time of that change. The detect_blanking row bounds every one of them. After\n"
    append text "watch rises the servo starts from vraw and nulls each part's offset within about\n"
    append text "50 ms. Over 30 fixed mismatch samples at tt detect must be low again within 150 ms\n"
    append text "and rise at most once (detect_blanking_mismatch, detect_rises_mismatch), so that the\n"
    append text "host never takes a train of interrupts.\n\n"
    append text "The detector's rows are in the characteristics table above. They are the threshold\n"
    append text "over its nominal value (detect_threshold), the latency and release after a tone at\n"
    append text "twice the threshold (detect_latency, detect_release), detects in input noise and in\n"
    append text "silence over mismatch samples (detect_false, detect_false_mismatch), the blanking\n"
    append text "time (detect_blanking, and after watch rises over mismatch samples\n"
    append text "detect_blanking_mismatch and detect_rises_mismatch), the added supply current\n"
    append text "(detect_current) and the threshold of the detector alone at vo2 over its nominal value\n"
    append text "(detector_threshold).\n\n"
    append text "The detector is drawn by layout/detector.tcl, and every channel row simulates its\n"
    append text "extraction, as it does those of c4_core, bias_dac and the buffer. It is characterised\n"
    append text "from these transistor runs only, because the behavioural model has no detector.\n\n"

    append text "### Thresholds\n\n"
    append text "Amplitude at out, in mVpp, of a tone at f0 above which detect rises, from the\n"
    append text "detthreshold testbench of the khaki_band run above. The integrator is lifted to a\n"
    append text "little under the comparator's trip, and a tone under and a tone over the estimate\n"
    append text "are each held for whole periods while the integrator's mean slope is read between\n"
    append text "the same phase at both ends. The threshold is interpolated between the nearest reads\n"
    append text "whose slopes fall and rise, and the upper tone is then held until detect rises. A\n"
    append text "steady tone above the threshold raises detect after a delay that grows without bound\n"
    append text "as the amplitude falls to it.\n\n"
    append text "[threshold_table $run]\n\n"
    append text "The detector alone is held by the trip testbench of the detector run above. It feeds\n"
    append text "the drawn and extracted detector a 1 kHz tone on vo2 about vraw's level and its tap\n"
    append text "current into vdet from a PTAT source, with watch high at code 8, and reads the\n"
    append text "threshold in the same way. The table gives the amplitude at vo2, in mVpp, above which\n"
    append text "detect rises (the detector_threshold row).\n\n"
    append text "[trip_table $detector]\n\n"
    append text "!\[detect threshold of levels 0 and 3\](datasheet_detect.png)\n\n"
    append text "Threshold of levels 0 and 3 at the three corners, with the nominal values as crosses.\n"
    append text "The circles are the channel's at out at range L code 8, from the detthreshold runs,\n"
    append text "and the squares the detector alone's at vo2, from the trip runs.\n\n"

    append text "### Latency and release\n\n"
    append text "Time from the start of a burst at f0 of range L code 8, at twice the level's nominal\n"
    append text "threshold, to the rise of detect (latency), and from the end of the burst to its fall\n"
    append text "(release), from the detlatency testbench of the khaki_band run above.\n\n"
    append text "[latency_table $run]\n\n"

    append text "### Blanking\n\n"
    append text "Time after each change, in ms, after which detect stays low with no tone at the\n"
    append text "input, at code 2 and level 0, from the detblanking testbench of the khaki_band run\n"
    append text "above. It is the last moment within 160 ms of the change at which detect is high, and\n"
    append text "0 where detect stays low. The range and quiet changes are made from range L and quiet\n"
    append text "low and back 160 ms later.\n\n"
    append text "[blanking_table $run]\n\n"

    append text "### Supply current\n\n"
    append text "Supply current added by raising watch, and the whole channel's supply current with\n"
    append text "watch high (the watching current), at range L code 8, level 0 and tt with sample low,\n"
    append text "reference current excluded, from the detsupply testbench of the khaki_band run\n"
    append text "above. Both are averaged from 10 ms to 30 ms after the start, once the servo has\n"
    append text "followed the tone.\n\n"
    append text "[watching_table $run]\n\n"
    return $text
}

proc datasheet::document {run core detector macro model example} {
    variable root
    variable corners
    set readme [text::load [file join $root README.md]]
    set channel_report [file join $run report.json]
    set core_report [file join $core report.json]
    set detector_report [file join $detector report.json]
    set macro_report [file join $macro report.json]
    set commit [exec git -C $root describe --always --dirty]
    set stamps {}
    foreach corner $corners {
        lappend stamps "$corner [stamp [file join $model $corner f0_map.txt]]"
    }

    append text "# khaki-band datasheet\n\n"
    append text "<!-- generated by scripts/datasheet.tcl (make datasheet) with its plots; do not edit by hand -->\n\n"
    append text "khaki-band is a programmable audio band-pass channel for SKY130 that sits between an\n"
    append text "acoustic or vibration sensor and a microcontroller's SAR ADC. Two capacitively\n"
    append text "coupled current conveyor (C4) stages in subthreshold form a fourth-order band-pass,\n"
    append text "whose centre frequency is N x 125 Hz in range L and N x 1 kHz in range H for a\n"
    append text "static code N from 2 to 15. Every time constant follows a bias current mirrored from\n"
    append text "the host's PTAT reference, so the thermal voltage cancels in f0. A pfet source\n"
    append text "follower drives the ADC's 4 pF sample capacitor. A band-energy detector on stage 2's\n"
    append text "output raises detect while the band carries a tone above a selected threshold. The\n"
    append text "filter and its bias have no logic. The detector has one static gate, driven by watch\n"
    append text "and the code pins, and two inverters, and nothing is clocked.\n\n"
    append text "The figures come from the `signoff run signoff/khaki_band.toml` of [stamp $channel_report]\n"
    append text "(verdict SIGNOFF [dict get [report $channel_report] verdict]), the `signoff run signoff/c4_core.toml` of\n"
    append text "[stamp $core_report] (verdict SIGNOFF [dict get [report $core_report] verdict]) and the\n"
    append text "`signoff run signoff/detector.toml` of [stamp $detector_report]\n"
    append text "(verdict SIGNOFF [dict get [report $detector_report] verdict]) and the\n"
    append text "`signoff run signoff/khaki_band_macro.toml` of [stamp $macro_report]\n"
    append text "(verdict SIGNOFF [dict get [report $macro_report] verdict]), all on commit $commit.\n"
    append text "The channel's figures simulate the drawn khaki_band macro, extracted flat with the\n"
    append text "wiring capacitance of its four blocks and of the wires between them, except the\n"
    append text "phase margin's, whose netlist the characteristics table gives. The\n"
    append text "detector is characterised from these transistor runs and has no model. The model's\n"
    append text "records come from `make model` at each corner ([join $stamps {, }]).\n\n"

    append text "## Blocks\n\n[section $readme Blocks]\n\n"
    append text "## Pins\n\n[section $readme Pins]\n\n"
    append text [macro [file join $root build layout khaki_band.lef] $root [file join $root build extracted]]
    append text "## Views\n\n[views $readme]"

    append text "## Operating conditions\n\n"
    append text "The supply runs from 1.62 V to 1.98 V and the temperature from 0 C to 70 C. The\n"
    append text "host sinks a PTAT reference current from iref, 50 nA at 27 C, which is not counted in\n"
    append text "the supply current. The testbenches drive in through 10 kOhm and load out with the\n"
    append text "ADC's sampling switch and 4 pF capacitor, precharged to vdd before each acquisition.\n"
    append text "Every row is held at these corners.\n\n"
    append text "[corners $run]\n\n"

    append text "## Characteristics\n\n"
    append text "Each row is the specification's, with its worst figure over the corners, where it\n"
    append text "was found and the lowest and highest figures. Transistors means the whole channel\n"
    append text "on the drawn and extracted macro. The phase margin row opens each stage's loop,\n"
    append text "so its source names its own netlist.\n"
    append text "The f0 mismatch rows are the sigma over mean of 30 fixed-seed samples at tt, and\n"
    append text "detect_false_mismatch holds at each of 30 such samples. Stretch rows are printed and\n"
    append text "gate nothing.\n\n"
    set tables [lmap folder [list $run $core $detector $macro] {file join $folder spec table.md}]
    append text "[characteristics {*}$tables]\n\n"
    append text "These items are open, and signoff/pending gives each reason.\n\n[pending]\n\n"

    append text "## Typical curves\n\n"
    append text "!\[response of every code\](datasheet_ac_family.png)\n\n"
    append text "Gain from in to out at every code of both ranges at tt, from the f0map testbench\n"
    append text "of the khaki_band run above.\n\n"
    append text "!\[f0 over target\](datasheet_f0_ratio.png)\n\n"
    append text "f0 over its target at every code, at the three corners, with range L in quiet mode\n"
    append text "as well. The transistor figures are the f0map testbench's of the khaki_band run\n"
    append text "above, and the crosses are the model's own f0 map from `make model`.\n\n"
    append text "!\[input-referred noise\](datasheet_noise.png)\n\n"
    append text "Input-referred noise density at range L code 8, from the .noise analysis of the\n"
    append text "noise testbench of the khaki_band run above. The row integrates it from 500 Hz to\n"
    append text "2 kHz (dashed).\n\n"
    append text "!\[output spectrum\](datasheet_spectrum.png)\n\n"
    append text "Harmonics of out for a tone at f0 that gives 200 mVpp there, range L code 8, from the\n"
    append text "transient of the thd testbench of the khaki_band run above (a Fourier transform over\n"
    append text "four whole periods after ten).\n\n"
    append text "!\[c4_core layout\](c4_core_layout.png)\n\n"
    append text "The drawn core, from `make layout`, which the c4_core run above checks for DRC and\n"
    append text "LVS and extracts.\n\n"
    append text "!\[detector layout\](detector_layout.png)\n\n"
    append text "The drawn detector, from `make layout`, which the detector run above checks for DRC\n"
    append text "and LVS and extracts.\n\n"

    append text [modes $run]
    append text [quiet $run]
    append text [detector $run $detector]

    append text "## Behavioural model\n\n"
    append text "model/khaki_band.va is linear Verilog-A with ddt only, compiled by OpenVAF and\n"
    append text "loaded into ngspice. The model has no detector, so it lacks the pins watch, level0,\n"
    append text "level1 and detect, and otherwise has the pins of the khaki_band subcircuit, sample\n"
    append text "and quiet included. It reads code0 to code3, range, sample and quiet as CMOS levels.\n"
    append text "Each of its two sections\n"
    append text "is the C4 transfer function\n\n"
    append text "    H(s) = -(C1/C2) s tau_l (1 - s tau_f) / (s^2 tau_h tau_l + s tau_b + 1)\n\n"
    append text "from \"A Programmable Bandpass Array Using Floating-Gate Elements\", section 2,\n"
    append text "equation 1, where tau_b stands for tau_l + tau_f (C_O/(kappa C_2) - 1). C1/C2 is 10\n"
    append text "for the first section and 9 for the second. With sample high, out is the buffer's DC\n"
    append text "level plus its gain times the second section's output, behind the buffer's output\n"
    append text "resistance, and in carries stage 1's input capacitance. With sample low only the\n"
    append text "buffer's trickle units run, so out falls by trickle_offset and sits behind\n"
    append text "trickle_resistance. With every code pin low the channel is powered down, and out\n"
    append text "sits at out_off behind off_resistance and carries no signal. Code 1 takes the f0 of\n"
    append text "code 2. In range L with quiet high the model takes its quiet map, sections and input\n"
    append text "capacitance. The model ignores quiet in range H.\n\n"
    append text "`make model CORNER=tt` (or ss_cold, ff_hot) writes the parameters as a .model card,\n"
    append text "build/model/CORNER/khaki_band_model.spice, from block runs at that corner. bias_dac\n"
    append text "feeds the input of c4_core and gives idac at every code, the references and their\n"
    append text "source impedances. c4_core, extracted and loaded by the buffer, is swept at each\n"
    append text "idac in both ranges and in range L with quiet high, and its f0 at each code is the\n"
    append text "model's f0 map. Both sections are fitted together to c4_core's complex response at\n"
    append text "code 8 of each range and of quiet mode, because\n"
    append text "stage 2's input loads stage 1 near f0, and every time constant is scaled by the map\n"
    append text "at the other codes. The buffer's levels and resistances with sample high and low\n"
    append text "are taken in the same run at range L code 8, and out_off and off_resistance from a\n"
    append text "DC operating point of the whole channel at code 0. `make model` also compiles\n"
    append text "build/model/khaki_band.osdi, with which an instance reads\n\n"
    append text "    .control\n    pre_osdi build/model/khaki_band.osdi\n    .endc\n"
    append text "    .include build/model/tt/khaki_band_model.spice\n"
    append text "    nkhaki in out code0 code1 code2 code3 range sample quiet iref vdd vss khaki_band_model\n\n"
    append text "The model testbench of the khaki_band run above compiles the model into its own run\n"
    append text "folder, makes the block runs afresh at each corner and compares the model with the\n"
    append text "transistor channel at range L code 8, with quiet low and high, and with watch tied\n"
    append text "low.\n\n"
    append text "[agreement $run]\n\n"
    append text "The model is noiseless and draws no supply current. It keeps code 8's section\n"
    append text "shape at every code, so its peak gain does not follow the code, and its f0 does not\n"
    append text "follow iref.\n\n"

    append text "## Correction fit\n\n"
    append text "f0 is untrimmed and lies within 20% of its target. A host that needs it closer\n"
    append text "measures the response once and corrects the code, as in \"A Programmable Bandpass\n"
    append text "Array Using Floating-Gate Elements\", section 4, equation 2. For two equal stages\n"
    append text "1/|H| = a + b/omega^2 + c omega^2, with b = 1/(P tau_L^2) and c = tau_H^2/P, where\n"
    append text "P = 90 is the product of both stages' C1/C2. The firmware procedure is:\n\n"
    append text "1. Set range and code N, and wait 120 ms for the references to settle.\n"
    append text "2. Find the peak of the response with a coarse sweep from target/3 to 3 x target.\n"
    append text "3. Sweep from peak/1.1 to 1.1 x peak, at least 8 frequencies, measuring |H| as the\n"
    append text "   ratio of the output's rms to the input's at each, with out at most 200 mVpp.\n"
    append text "4. Fit a, b and c by least squares, each row weighted by |H|.\n"
    append text "5. tau_L = 1/sqrt(P b), tau_H = sqrt(P c) and f0 = 1/(2 pi sqrt(tau_L tau_H)).\n"
    append text "6. The corrected code is N x target/f0, rounded and held within 2 to 15, because f0\n"
    append text "   follows the code's current.\n\n"
    append text "The span of step 3 is narrow because the upper skirt falls more slowly than the\n"
    append text "lower one, which the three-term form cannot follow. At a span of 1.1 the fitted f0\n"
    append text "sits about 0.2% above the peak. `make fit RANGE=H CODE=4` runs steps 2 to 6 on the\n"
    append text "schematic channel at tt, and `make fit RANGE=H CODE=4 SWEEP=file` on a measured\n"
    append text "sweep of one frequency (Hz) and |H| per line. Its output for range H code 4 is\n\n"
    foreach line [split [string trim $example] \n] {
        append text "    $line\n"
    }
    append text "\nThe codes that the fit gives for every code at each corner, from the model's sweeps of\n"
    append text "`make model`, are\n\n"
    append text "[corrections $model]\n"
    return $text
}

proc datasheet::main {} {
    variable root
    set run [file join $root build signoff khaki_band]
    set core [file join $root build signoff c4_core]
    set detector [file join $root build signoff detector]
    set macro [file join $root build signoff khaki_band_macro]
    set model [file join $root build model]
    set folder [file join $root build datasheet]
    file mkdir $folder
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox), and the plots need it"
    }

    # the make fit example, which also checks that the fit runs
    if {[catch {exec [info nameofexecutable] [file join $root fit fit.tcl] H 4 2>@1} example]} {
        error "make fit RANGE=H CODE=4 failed: $example"
    }

    set text [document $run $core $detector $macro $model $example]
    plots $folder $run $detector $model
    text::save [file join $root doc datasheet.md] $text
    puts "doc/datasheet.md and its plots, from [file join build signoff khaki_band report.json]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main} message]} {
        puts stderr "make datasheet: $message"
        exit 1
    }
}
