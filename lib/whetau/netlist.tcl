namespace eval whetau::netlist {
    variable magic magic
    variable memo {}
    variable sequence 0
}

# KIT FILES

proc whetau::netlist::kit_file {kind} {
    set base [file join [whetau::kitdir] libs.ref sky130_fd_sc_hd]
    switch -- $kind {
        spice {return [file join $base spice sky130_fd_sc_hd.spice]}
        lef {return [file join $base lef sky130_fd_sc_hd.lef]}
    }
}

# kit SPICE and LEF are read once per process and again when size or time change
proc whetau::netlist::kit_text {path} {
    variable memo
    if {![file readable $path]} {
        whetau::fail "cannot read $path"
    }
    set stamp [list [file size $path] [file mtime $path]]
    if {![dict exists $memo $path] || [dict get $memo $path stamp] ne $stamp} {
        dict set memo $path [dict create stamp $stamp text [whetau::read_file $path]]
    }
    return [dict get $memo $path text]
}

proc whetau::netlist::cell_name {cell} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        whetau::fail "bad cell name '$cell'"
    }
    return $cell
}

# SUBCIRCUITS

# text of ".subckt CELL" through its ".ends", or "" when the cell is absent
proc whetau::netlist::subckt_text {text cell} {
    cell_name $cell
    if {![regexp -nocase -line -indices "^\\.subckt\[ \t\]+${cell}(\[ \t\]|\$)" $text start]} {
        return ""
    }
    if {![regexp -nocase -line -indices -start [lindex $start 0] {^\.ends\M.*$} $text end]} {
        return ""
    }
    return [string range $text [lindex $start 0] [lindex $end 1]]
}

# port list and device lines, with continuation lines joined
proc whetau::netlist::parse_subckt {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {
        if {[string first = $word] < 0} {
            lappend ports $word
        }
    }
    set devices {}
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase {[xm]*} $line]} {
            lappend devices $line
        }
    }
    return [list $ports $devices]
}

proc whetau::netlist::kit_subckt {cell} {
    set path [kit_file spice]
    set text [subckt_text [kit_text $path] $cell]
    if {$text eq ""} {
        whetau::fail "cell $cell not in kit SPICE $path"
    }
    return $text
}

proc whetau::netlist::ports {cell} {
    return [lindex [parse_subckt [kit_subckt $cell]] 0]
}

proc whetau::netlist::area {cell} {
    cell_name $cell
    set path [kit_file lef]
    set text [kit_text $path]
    if {![regexp -line -indices "^\\s*MACRO\\s+$cell\\s*\$" $text start]
            || ![regexp -line -indices -start [lindex $start 1] "^\\s*END\\s+$cell\\s*\$" $text end]} {
        whetau::fail "macro $cell not in kit LEF $path"
    }
    set macro [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        whetau::fail "macro $cell in kit LEF $path has no SIZE"
    }
    if {![whetau::is_number $width] || ![whetau::is_number $height]} {
        whetau::fail "macro $cell in kit LEF $path has SIZE '$width BY $height'"
    }
    return [expr {$width * $height}]
}

# a netlist must match the kit subcircuit in port order and device count
proc whetau::netlist::check {path cell} {
    set subckt [subckt_text [whetau::read_file $path] $cell]
    if {$subckt eq ""} {
        whetau::fail "netlist $path holds no .subckt $cell"
    }
    lassign [parse_subckt $subckt] ports devices
    lassign [parse_subckt [kit_subckt $cell]] kit_ports kit_devices
    if {$ports ne $kit_ports} {
        whetau::fail "netlist $path: $cell ports are {$ports}, kit order is {$kit_ports}"
    }
    if {[llength $devices] != [llength $kit_devices]} {
        whetau::fail "netlist $path: $cell has [llength $devices] devices, kit has [llength $kit_devices]"
    }
    return $path
}

# EXTRACTION

# Magic lists the coupling capacitors in hash order, which changes from run to run.
# They are sorted by their node pair and renumbered so that the text is repeatable.
proc whetau::netlist::sort_capacitors {text} {
    set out {}
    set run {}
    foreach line [concat [split $text \n] [list {}]] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            lappend run [list {*}[lsort [list $a $b]] $value]
            continue
        }
        set n 0
        foreach capacitor [lsort $run] {
            lappend out "C$n [join $capacitor { }]"
            incr n
        }
        set run {}
        lappend out $line
    }
    return [join [lrange $out 0 end-1] \n]
}

proc whetau::netlist::extract {cell work} {
    variable magic
    set kit [whetau::kitdir]
    set layout [file join $kit libs.ref sky130_fd_sc_hd mag $cell.mag]
    set rcfile [file join $kit libs.tech magic [file tail $kit].magicrc]
    set script [file join [whetau::root] extract extract.tcl]
    set command [auto_execok $magic]
    if {$command eq ""} {
        whetau::fail "magic command '$magic' not found"
    }
    if {![file readable $rcfile]} {
        whetau::fail "Magic rcfile $rcfile not found"
    }
    if {![file readable $layout]} {
        whetau::fail "cell $cell has no layout $layout"
    }

    # MAGTYPE=maglef in the caller's environment would extract the abstract views
    file mkdir $work
    set output [file join $work $cell.magic.spice]
    set log [file join $work magic.log]
    if {[catch {
        exec env MAGTYPE=mag WHETAU_WORK=$work WHETAU_LAYOUT=$layout WHETAU_OUTPUT=$output \
            {*}$command -dnull -noconsole -rcfile $rcfile $script < /dev/null > $log 2>@1
    } message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit [lindex $code 2]" : $message}]
        set last [lindex [split [string trim [whetau::read_file $log]] \n] end]
        if {$last ne ""} {
            append status ": $last"
        }
        whetau::fail "Magic extraction of $cell failed ($status), log in $log"
    }
    if {![file exists $output]} {
        whetau::fail "Magic extraction of $cell wrote no netlist, log in $log"
    }
    set text [whetau::read_file $output]
    if {[subckt_text $text $cell] eq ""} {
        whetau::fail "Magic extraction of $cell wrote no .subckt $cell, log in $log"
    }

    # device geometry carries the diffusion capacitance
    foreach device [lindex [parse_subckt [subckt_text $text $cell]] 1] {
        foreach key {ad as pd ps} {
            if {![regexp "\\s$key=" $device]} {
                whetau::fail "Magic extraction of $cell lost $key on '[lindex $device 0]', log in $log"
            }
        }
    }
    return [sort_capacitors $text]
}

proc whetau::netlist::build {cell args} {
    variable sequence
    set source extracted
    set outdir [whetau::builddir netlists]
    if {[llength $args] % 2} {
        whetau::fail "option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -source {set source $value}
            -outdir {set outdir $value}
            default {whetau::fail "unknown option '$option' (known: -source, -outdir)"}
        }
    }
    set outdir [file normalize $outdir]
    switch -- $source {
        extracted {set target [file join $outdir $cell.spice]}
        kit {set target [file join $outdir kit $cell.spice]}
        default {whetau::fail "unknown netlist source '$source' (known: extracted, kit)"}
    }

    # a failed build keeps its work folder for the log
    set subckt [kit_subckt $cell]
    set work [file join $outdir work $cell.[pid].[incr sequence]]
    file delete -force $work
    if {$source eq "kit"} {
        set text "$subckt\n"
    } else {
        set text [extract $cell $work]
    }
    set candidate [file join $work $cell.spice]
    whetau::write_atomic $candidate $text
    check $candidate $cell

    file mkdir [file dirname $target]
    file rename -force $candidate $target
    file delete -force $work
    return $target
}
