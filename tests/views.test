package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases views]
set symbol [file join $root ip khaki_band.sym]
set lef [file join $root build layout khaki_band.lef]
set techlef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khaki-band-views-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set runs 0

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return $path
}

# a run folder with an empty home, so no user setup of the tools is read
proc run_folder {stem} {
    set folder [makeDirectory $stem-[incr ::runs]]
    file mkdir [file join $folder home]
    return $folder
}

proc subckt_ports {path name} {
    foreach line [split [string map {"\n+" " "} [readfile $path]] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            return [lmap word [regexp -all -inline {\S+} $rest] {
                if {[string match *=* $word]} break
                set word
            }]
        }
    }
    error "$path has no subcircuit $name"
}

set ports [subckt_ports [file join $root ip khaki_band.sp] khaki_band]

# symbol pins in file order, each with its direction
proc symbol_pins {path} {
    set pins {}
    foreach line [split [readfile $path] \n] {
        if {[string match "B 5 *" $line]} {
            if {![regexp {\mname=(\w+)} $line -> name] || ![regexp {\mdir=(\w+)} $line -> direction]} {
                error "pin without name or direction: $line"
            }
            lappend pins $name $direction
        }
    }
    return $pins
}

# nets of one instance line, continuation lines joined
proc instance_nets {text instance cell} {
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            if {[lindex $words end] ne $cell || [llength $words] < 3} {
                error "instance $instance does not call $cell: $line"
            }
            return [lrange $words 1 end-1]
        }
    }
    error "netlist has no instance $instance"
}

# xschem's pin list of the placed symbol and the nets of its netlist line
proc netlist_symbol {library} {
    set xschem [tool xschem]
    set run [run_folder xschem]
    set netlist [file join $run khaki_band_top.spice]
    set pinlist [file join $run pins.txt]
    writefile [file join $run xschemrc] \
        "set XSCHEM_LIBRARY_PATH \[join \[list \$XSCHEM_SHAREDIR/xschem_library/devices [list $library]\] :\]\n"

    # xschem exits 0 after a failed --command, so the pin list is checked for below
    set dump "set channel \[open [list $pinlist] w\]; puts \$channel \[xschem instance_pins x1\]; close \$channel"
    set here [pwd]
    cd $run
    set status [catch {
        exec env HOME=[file join $run home] timeout 300 $xschem -q -x -r -n -s --rcfile [file join $run xschemrc] \
            -o $run --netlist_filename [file tail $netlist] --command $dump \
            [file join $::cases khaki_band_top.sch] < /dev/null 2>@1
    } message]
    cd $here
    if {$status} {
        error "xschem failed: $message"
    }
    if {![file exists $netlist]} {
        error "xschem wrote no netlist: $message"
    }
    if {![file exists $pinlist]} {
        error "xschem gave no pin list: $message"
    }
    list [string trim [readfile $pinlist]] [instance_nets [readfile $netlist] x1 khaki_band]
}

# every position whose symbol pin or net is not the port of the .subckt line
proc misplaced {ports pins nets} {
    if {[llength $pins] != [llength $ports] || [llength $nets] != [llength $ports]} {
        error "[llength $ports] ports, but [llength $pins] symbol pins and [llength $nets] nets"
    }
    set found {}
    foreach port $ports pin $pins net $nets {
        if {$pin ne $port || $net ne "net_$port"} {
            lappend found "$port: pin $pin, net $net"
        }
    }
    return $found
}

proc symbol_copy {stem text} {
    set folder [makeDirectory $stem]
    writefile [file join $folder khaki_band.sym] $text
    return $folder
}

test symbol-directions {the symbol's pins follow the .subckt line, each with its direction} -body {
    symbol_pins $symbol
} -result [list in in out out code0 in code1 in code2 in code3 in range in sample in quiet in watch in level0 in \
    level1 in detect out iref in vdd inout vss inout]

test symbol-call {the netlist calls khaki_band with each pin's net in the place of its port} -body {
    misplaced $ports {*}[netlist_symbol [file dirname $symbol]]
} -result {}

test symbol-swapped-names {a symbol with two pin names exchanged is caught} -setup {
    # deliberately broken case: code1 and code2 trade names and labels
    set text [string map {name=code1 name=code2 name=code2 name=code1 {{code1}} {{code2}} {{code2}} {{code1}}} \
        [readfile $symbol]]
    set folder [symbol_copy swapped_names $text]
} -body {
    misplaced $ports {*}[netlist_symbol $folder]
} -result {{code1: pin code2, net net_code1} {code2: pin code1, net net_code2}}

test symbol-swapped-order {a symbol with two pins listed in exchanged order is caught} -setup {
    # deliberately broken case: the pins of code1 and code2 trade places in the file
    set lines [split [readfile $symbol] \n]
    set first [lsearch -regexp $lines {^B 5 .*name=code1 }]
    set second [lsearch -regexp $lines {^B 5 .*name=code2 }]
    set line [lindex $lines $first]
    lset lines $first [lindex $lines $second]
    lset lines $second $line
    set folder [symbol_copy swapped_order [join $lines \n]]
} -body {
    misplaced $ports {*}[netlist_symbol $folder]
} -result {{code1: pin code2, net net_code2} {code2: pin code1, net net_code1}}

test instance-line-missing {a netlist without the instance stops} -body {
    instance_nets "* top\nx2 a b other\n.end\n" x1 khaki_band
} -returnCodes error -result {netlist has no instance x1}

test instance-line-other-cell {an instance line that calls another cell stops} -body {
    instance_nets "x1 a b\n+ c other\n.end\n" x1 khaki_band
} -returnCodes error -match glob -result {instance x1 does not call khaki_band:*}

# PIN names of one MACRO block
proc lef_pins {text macro} {
    set pins {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\s*MACRO\\s+$macro\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [regexp "^\\s*END\\s+$macro\\s*$" $line]} {
            return $pins
        } elseif {$inside && [regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
            lappend pins $pin
        }
    }
    error "LEF has no complete macro $macro"
}

proc without_pin {text pin} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\s*PIN\\s+$pin\\s*$" $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        }
        if {$inside && [regexp "^\\s*END\\s+$pin\\s*$" $line]} {
            set inside 0
        }
    }
    join $kept \n
}

# the macro placed alone on a die 20 um wider than it on every side, written as DEF
proc place_macro {lef} {
    set openroad [tool openroad]
    if {![file exists $lef]} {
        error "no LEF $lef"
    }
    set run [run_folder openroad]
    set def [file join $run khaki_band_top.def]
    set script [file join $run place.tcl]
    writefile $script [string map [list @techlef [list $::techlef] @lef [list $lef] @verilog \
        [list [file join $::cases khaki_band_top.v]] @def [list $def]] {
read_lef @techlef
read_lef @lef
read_verilog @verilog
link_design khaki_band_top

set master [[ord::get_db] findMaster khaki_band]
set micron [expr {double([[[ord::get_db] getTech] getDbUnitsPerMicron])}]
set width [expr {[$master getWidth] / $micron}]
set height [expr {[$master getHeight] / $micron}]
initialize_floorplan -site unithd -die_area [list 0 0 [expr {$width + 40}] [expr {$height + 40}]] \
    -core_area [list 10 10 [expr {$width + 30}] [expr {$height + 30}]]

# place_inst refuses FIXED, and FIRM is written to the DEF as FIXED
place_inst -name U -location {20 20} -status FIRM
write_def @def
}]
    if {[catch {
        exec env HOME=[file join $run home] timeout 300 $openroad -no_init -no_splash -exit $script < /dev/null 2>@1
    } message]} {
        error "openroad failed: $message"
    }
    if {[regexp -line {^\[ERROR.*$} $message line]} {
        error "openroad: $line"
    }
    if {![file exists $def]} {
        error "openroad wrote no DEF: $message"
    }
    readfile $def
}

# macro pins that no net of the DEF ties to the instance under the pin's own name
proc loose_pins {def instance cell pins} {
    if {![regexp "\\n\\s*-\\s+$instance\\s+$cell\\s" $def]} {
        error "the DEF has no component $instance of $cell"
    }
    if {![regexp {\nNETS\s+\d+\s*;(.*)\nEND NETS} $def -> nets]} {
        error "the DEF has no NETS section"
    }
    set tied {}
    foreach statement [split $nets ";"] {
        if {[regexp {^\s*-\s+(\S+)(.*)$} $statement -> net rest]} {
            foreach {- member pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $rest] {
                if {$member eq $instance} {
                    dict set tied $pin $net
                }
            }
        }
    }
    lmap pin $pins {
        if {[dict exists $tied $pin] && [dict get $tied $pin] eq $pin} continue
        set pin
    }
}

test lef-pins {the macro's LEF has exactly the ports of the .subckt line} -body {
    lsort [lef_pins [readfile $lef] khaki_band]
} -result [lsort $ports]

test lef-placed {every pin of the placed macro is on its own net in the DEF} -body {
    loose_pins [place_macro $lef] U khaki_band $ports
} -result {}

test lef-missing-pin {a LEF without the iref pin leaves iref loose in the DEF} -setup {
    # deliberately broken case: the real LEF with its iref PIN block removed
    set folder [makeDirectory missing_pin]
    set broken [file join $folder khaki_band.lef]
    writefile $broken [without_pin [readfile $lef] iref]
} -body {
    list [lsort [lef_pins [readfile $broken] khaki_band]] [loose_pins [place_macro $broken] U khaki_band $ports]
} -result [list [lsort [lsearch -all -inline -not -exact $ports iref]] iref]

cleanupTests
file delete -force $scratch
