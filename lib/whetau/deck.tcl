namespace eval whetau::deck {
    variable defaults {reltol 1e-4 method gear}
    variable sections {}

    # the options a study may set, each with the kind of value it takes
    variable supported {
        reltol positive abstol positive vntol positive chgtol positive trtol positive gmin positive
        method {gear trap} maxord order tmax time
    }
}

# OPTIONS
# User options merge over the defaults, so a study can change one option alone. tmax is the
# template's maximum time step and never reaches the .option line. ngspice ignores an option
# name it does not know without a word, so only the supported set is let through.
proc whetau::deck::merge_options {user {tmax ""}} {
    variable defaults
    variable supported
    set merged $defaults
    if {$tmax ne ""} {
        dict set merged tmax $tmax
    }
    if {[catch {llength $user}]} {
        whetau::fail "options '$user' are not a Tcl list"
    }
    set given {}
    foreach item $user {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]} {
            whetau::fail "option '$item' is not of the form name=value"
        }
        set name [string tolower $name]
        if {![dict exists $supported $name]} {
            whetau::fail "option '$name' is not one Whetau supports (supported: [join [dict keys $supported] {, }])"
        }
        if {$name in $given} {
            whetau::fail "option '$name' is given twice"
        }
        lappend given $name
        set kind [dict get $supported $name]
        switch -- $kind {
            positive {
                if {![whetau::is_number $value] || $value <= 0} {
                    whetau::fail "option $name=$value: the value must be a positive number"
                }
            }
            order {
                if {![string is integer -strict $value] || $value < 1 || $value > 6} {
                    whetau::fail "option $name=$value: the value must be a whole number from 1 to 6"
                }
            }
            time {
                set value [whetau::deck::seconds $value]
                if {$value <= 0} {
                    whetau::fail "option $name=$value: the value must be a positive time"
                }
            }
            default {
                set value [string tolower $value]
                if {$value ni $kind} {
                    whetau::fail "option $name=$value: the value must be one of [join $kind {, }]"
                }
            }
        }
        dict set merged $name $value
    }
    if {[dict exists $merged maxord] && [dict get $merged method] eq "trap" && [dict get $merged maxord] > 2} {
        whetau::fail "option maxord=[dict get $merged maxord]: trap integrates to order 2 at most"
    }
    if {[dict exists $merged reltol] && [dict get $merged reltol] >= 1} {
        whetau::fail "option reltol=[dict get $merged reltol]: a relative tolerance must be below 1"
    }
    return $merged
}

# the template's maximum time step, from the options or the step's own default
proc whetau::deck::tmax {options default} {
    return [whetau::literal [expr {[dict exists $options tmax] ? [dict get $options tmax] : $default}]]
}

proc whetau::deck::option_line {merged} {
    set parts {}
    foreach name [lsort [dict keys $merged]] {
        if {$name eq "tmax"} continue
        lappend parts $name=[dict get $merged $name]
    }
    return [join $parts " "]
}

# spice suffixes for the few values given on the command line (tmax=0.5p)
proc whetau::deck::seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)s?$} $text -> number suffix] && [string is double -strict $number]} {
        set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale $suffix]}]
        return [expr {$number * $factor}]
    }
    whetau::fail "'$text' is not a time"
}

# full ramp of a straight input edge whose table slew is measured between the slew thresholds
proc whetau::deck::ramp {slew header} {
    set lower [dict get $header slew_lower_threshold_pct_rise]
    set upper [dict get $header slew_upper_threshold_pct_rise]
    set derate [dict get $header slew_derate_from_library]
    return [expr {$slew * $derate / (($upper - $lower) / 100.0)}]
}

# MODELS
# The corner's .lib section is expanded into its own .param and .include lines with absolute
# paths, because ngspice reads every section of the file for a .lib call.
proc whetau::deck::model_file {{path ""}} {
    if {$path ne ""} {
        if {[file isdirectory $path]} {
            whetau::fail "model file $path is a folder"
        }
        if {![file readable $path]} {
            whetau::fail "model file not found: $path"
        }
        return [file normalize $path]
    }
    set path [file join [whetau::kitdir] libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        whetau::fail "model file not found: $path"
    }
    return $path
}

proc whetau::deck::models {corner {path ""}} {
    set path [whetau::deck::model_file $path]
    set section [dict get [whetau::corner::get $corner] process]
    set dir [file dirname $path]
    set inside 0
    set found 0
    set lines {}
    foreach line [split [whetau::read_file $path] \n] {
        set trimmed [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+$section\\s*\$" $trimmed]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl} $trimmed]} {
            set inside 0
            break
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $trimmed -> file]} {
            set full [file normalize [file join $dir $file]]
            if {![file readable $full]} {
                whetau::fail "model file not found: $full (included by $path section $section)"
            }
            lappend lines ".include \"$full\""
        } elseif {[regexp -nocase {^\.param\s} $trimmed]} {
            lappend lines $trimmed
        } else {
            whetau::fail "unexpected line in section $section of $path: $trimmed"
        }
    }
    if {!$found} {
        whetau::fail "section $section not found in $path"
    }
    if {$inside} {
        whetau::fail "section $section of $path has no .endl"
    }
    return [join $lines \n]
}

# TEMPLATES
proc whetau::deck::template {name} {
    return [whetau::read_file [file join [whetau::root] decks $name.sp]]
}

# a fragment is control-language text shared by a template and its tests
proc whetau::deck::fragment {name} {
    return [whetau::read_file [file join [whetau::root] decks $name.inc]]
}

proc whetau::deck::fill {text map} {
    set pairs {}
    dict for {key value} $map {
        lappend pairs @$key@ $value
    }
    set text [string map $pairs $text]
    set left [lsort -unique [regexp -all -inline {@[A-Z_]+@} $text]]
    set left [lsearch -all -inline -not -exact $left @NONCE@]
    if {[llength $left]} {
        whetau::fail "deck placeholders not filled: [join $left {, }]"
    }
    return $text
}

# X line of the cell, in the kit subcircuit's port order
proc whetau::deck::instance {cell {nets {}} {name xdut}} {
    set ports [whetau::cells::get $cell ports]
    set supplies [whetau::cells::get $cell supplies]
    set line $name
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            append line " " [dict get $supplies $port]
        } elseif {[dict exists $nets $port]} {
            append line " " [dict get $nets $port]
        } else {
            append line " " [string tolower $port]
        }
    }
    append line " " [whetau::cells::full $cell]
    return $line
}

# common placeholders of every template
proc whetau::deck::base_map {cell corner context} {
    set conditions [whetau::corner::get $corner]
    return [dict create \
        CELL [whetau::cells::full $cell] \
        CORNER $corner \
        MODELS [dict get $context models] \
        NETLIST [dict get $context netlist] \
        TEMP [dict get $conditions temp] \
        VDD [dict get $conditions vdd] \
        OPTIONS [whetau::deck::option_line [dict get $context options]] \
        INSTANCE [whetau::deck::instance $cell]]
}
