namespace eval whetau {
    namespace export fail
}

# errors carry the WHETAU code so that bin/whetau prints them without a stack trace
proc whetau::fail {message} {
    return -code error -errorcode {WHETAU} $message
}

# 17 significant digits, the form every time and value takes on its way into a deck
proc whetau::literal {value} {
    return [format %.16e $value]
}

proc whetau::root {} {
    return $whetau::root
}

proc whetau::builddir {args} {
    return [file join $whetau::root build {*}$args]
}

proc whetau::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        whetau::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc whetau::kit {} {
    if {[info exists ::env(WHETAU_KIT)] && $::env(WHETAU_KIT) ne ""} {
        return $::env(WHETAU_KIT)
    }
    return sky130A
}

proc whetau::kitdir {{kit ""}} {
    if {$kit eq ""} {
        set kit [whetau::kit]
    }
    set dir [file join [whetau::pdk_root] $kit]
    if {![file isdirectory [file join $dir libs.ref sky130_fd_sc_hd]]} {
        whetau::fail "kit $kit with sky130_fd_sc_hd not found under [whetau::pdk_root]"
    }
    return $dir
}

proc whetau::read_file {path} {
    if {[file isdirectory $path]} {
        whetau::fail "$path is a folder, not a file"
    }
    if {![file readable $path]} {
        whetau::fail "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# written under a temporary name and renamed, so an interrupted run leaves no half file
proc whetau::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temp $path.tmp[pid]
    set f [open $temp w]
    puts -nonewline $f $text
    close $f
    file rename -force $temp $path
}

proc whetau::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# A line of a report or record as a message quotes it: characters outside printable ASCII as \xNN
# (one above \xff as its UTF-8 bytes), and a line longer than limit cut to fit with "..." at the end.
proc whetau::printable {text {limit 80}} {
    if {![string is integer -strict $limit] || $limit < 4} {
        whetau::fail "printable: the limit must be a whole number of at least 4, got '$limit'"
    }
    set out ""
    set fit 0
    set count [string length $text]
    for {set i 0} {$i < $count} {incr i} {
        set char [string index $text $i]
        scan $char %c code
        if {$code >= 0x20 && $code < 0x7f} {
            set piece $char
        } elseif {$code < 0x100} {
            set piece [format {\x%02x} $code]
        } else {
            set piece ""
            foreach byte [split [encoding convertto utf-8 $char] ""] {
                append piece [format {\x%02x} [scan $byte %c]]
            }
        }
        if {[string length $out] + [string length $piece] > $limit} {
            return "[string range $out 0 [expr {$fit - 1}]]..."
        }
        append out $piece
        if {[string length $out] <= $limit - 3} {
            set fit [string length $out]
        }
    }
    return $out
}

# OPTIONS
# -name value pairs over a dict of defaults, shared by the command line and the pool
proc whetau::parse_options {who defaults arguments} {
    if {[catch {llength $arguments} count]} {
        whetau::fail "$who: the options are not a Tcl list: $arguments"
    }
    if {$count % 2} {
        whetau::fail "$who: options come in pairs (-name value), got: $arguments"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            whetau::fail "$who: unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# tables from rows: grid maps a key and a table name to {row values}, rows in any order
proc whetau::tables {grid} {
    set out {}
    dict for {key names} $grid {
        dict for {name rows} $names {
            set table {}
            foreach row [lsort -integer [dict keys $rows]] {
                lappend table [dict get $rows $row]
            }
            dict set out $key $name $table
        }
    }
    return $out
}

# a figure of a job's result, or an error naming the job and the figure
proc whetau::figure {figures name where} {
    if {![dict exists $figures $name]} {
        whetau::fail "$where: figure $name missing"
    }
    return [dict get $figures $name]
}

# UNITS
# Results are kept in seconds and farads, and a Liberty header's units scale them on the way out.
proc whetau::unit_scale {text kind} {
    switch -- $kind {
        time { set base {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6} }
        capacitance { set base {ff 1e-15 pf 1e-12 nf 1e-9} }
        default { whetau::fail "unit kind '$kind' is not time or capacitance" }
    }
    if {$kind eq "capacitance"} {
        if {[catch {lassign $text number unit}]} {
            whetau::fail "Liberty header: $kind unit '$text' does not parse"
        }
        set unit [string tolower [string trim $unit \"]]
    } elseif {![regexp {^\s*([0-9.]+)\s*([a-z]+)\s*$} $text -> number unit]} {
        whetau::fail "Liberty header: $kind unit '$text' does not parse"
    }
    if {![dict exists $base $unit] || ![string is double -strict $number] || $number <= 0} {
        whetau::fail "Liberty header: $kind unit '$text' is not one Whetau writes"
    }
    return [expr {$number * [dict get $base $unit]}]
}

# A command line's body: a WHETAU error prints its message and any other its trace, both exit 1.
proc whetau::main {who body} {
    set status [catch {uplevel 1 $body} message options]
    if {$status == 1} {
        if {[dict get $options -errorcode] eq "WHETAU"} {
            puts stderr "$who: $message"
        } else {
            puts stderr "$who: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

# OPENSTA LOGS
# The lines of a log that OpenSTA scripts cut with @@ markers, as {number line} pairs up to the
# @@ end marker. A line naming a warning or an error anywhere, text after the end, or a log
# without the end fails, so a run that stopped early is never read as a short report.
proc whetau::log_lines {path} {
    set lines {}
    set ended 0
    set number 0
    foreach line [split [whetau::read_file $path] \n] {
        incr number
        if {[regexp -nocase {warning|error} $line]} {
            whetau::fail "OpenSTA log $path line $number: $line"
        }
        if {$ended} {
            if {[string trim $line] ne ""} {
                whetau::fail "OpenSTA log $path line $number follows the end: $line"
            }
        } elseif {$line eq "@@ end"} {
            set ended 1
        } else {
            lappend lines $number $line
        }
    }
    if {!$ended} {
        whetau::fail "OpenSTA log $path has no end marker: the run stopped early"
    }
    return $lines
}
