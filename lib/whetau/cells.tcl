namespace eval whetau::cells {
    variable table {}
    variable loaded 0
    variable required {ports supplies group pins output constraints delays capacitance}
    variable optional {attributes test_cell loops ready}   ;# loops: storage loop nets, for the regeneration time constant
}

proc whetau::cells::define {name body} {
    variable table
    variable required
    variable optional
    if {[catch {dict size $body}]} {
        whetau::fail "cell table: the entry of $name is not a dict"
    }
    foreach key $required {
        if {![dict exists $body $key]} {
            whetau::fail "cell table: $name has no '$key'"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni $required && $key ni $optional} {
            whetau::fail "cell table: $name has '$key', which nothing reads (keys: [join [concat $required $optional] {, }])"
        }
    }
    dict set table $name $body
    return
}

proc whetau::cells::load {{path ""}} {
    variable loaded
    variable table
    if {$path eq ""} {
        if {$loaded} {
            return
        }
        set path [file join [whetau::root] cells sky130_fd_sc_hd.tcl]
    }
    set table {}
    namespace eval ::whetau::cells [list source $path]
    set loaded 1
}

proc whetau::cells::names {} {
    variable table
    whetau::cells::load
    return [dict keys $table]
}

# short names (dfxtp_2) are accepted where a full cell name is expected
proc whetau::cells::full {name} {
    whetau::cells::load
    variable table
    if {[dict exists $table $name]} {
        return $name
    }
    if {[dict exists $table sky130_fd_sc_hd__$name]} {
        return sky130_fd_sc_hd__$name
    }
    whetau::fail "unknown cell '$name' (the cell table has [join [dict keys $table] {, }])"
}

proc whetau::cells::get {name args} {
    variable table
    set name [whetau::cells::full $name]
    return [dict get $table $name {*}$args]
}

# The constraint tables of a cell, {PIN RELATED TYPE EDGE} keys in the cell table's order (entry,
# then type, rise_constraint before fall_constraint), each with its entry.
proc whetau::cells::constraint_tables {cell} {
    set out {}
    foreach entry [whetau::cells::get $cell constraints] {
        foreach type [dict get $entry types] {
            foreach edge {rise_constraint fall_constraint} {
                set key [list [dict get $entry pin] [dict get $entry related] $type $edge]
                if {[dict exists $out $key]} {
                    whetau::fail "cell table: [whetau::cells::full $cell] gives the constraint table '$key' twice"
                }
                dict set out $key $entry
            }
        }
    }
    return $out
}

proc whetau::cells::constraint_keys {cell} {
    return [dict keys [whetau::cells::constraint_tables $cell]]
}

# LIBERTY FUNCTIONS
# A Liberty boolean expression (! and ' for not, & * or a space for and, | + for or, ^ for xor)
# evaluated on a dict of 0 and 1 levels.
proc whetau::cells::evaluate {text levels} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
    set position 0
    set value [whetau::cells::parse_or $tokens position $levels $text]
    if {$position < [llength $tokens]} {
        whetau::fail "function '$text': unexpected '[lindex $tokens $position]'"
    }
    return $value
}

proc whetau::cells::parse_or {tokens positionVar levels text} {
    upvar 1 $positionVar position
    set value [whetau::cells::parse_xor $tokens position $levels $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set value [expr {[whetau::cells::parse_xor $tokens position $levels $text] | $value}]
    }
    return $value
}

proc whetau::cells::parse_xor {tokens positionVar levels text} {
    upvar 1 $positionVar position
    set value [whetau::cells::parse_and $tokens position $levels $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set value [expr {[whetau::cells::parse_and $tokens position $levels $text] ^ $value}]
    }
    return $value
}

# two operands side by side are and-ed, as Liberty reads a space between them
proc whetau::cells::parse_and {tokens positionVar levels text} {
    upvar 1 $positionVar position
    set value [whetau::cells::parse_not $tokens position $levels $text]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        set value [expr {[whetau::cells::parse_not $tokens position $levels $text] & $value}]
    }
    return $value
}

proc whetau::cells::parse_not {tokens positionVar levels text} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [expr {1 - [whetau::cells::parse_not $tokens position $levels $text]}]
    }
    incr position
    if {$token eq "("} {
        set value [whetau::cells::parse_or $tokens position $levels $text]
        if {[lindex $tokens $position] ne ")"} {
            whetau::fail "function '$text': a '(' is not closed"
        }
        incr position
    } elseif {$token in {0 1}} {
        set value $token
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        if {![dict exists $levels $token]} {
            whetau::fail "function '$text': no level for '$token'"
        }
        set value [dict get $levels $token]
        if {$value ni {0 1}} {
            whetau::fail "function '$text': level of $token is '$value', not 0 or 1"
        }
    } elseif {$token eq ""} {
        whetau::fail "function '$text' ends early"
    } else {
        whetau::fail "function '$text': unexpected '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set value [expr {1 - $value}]
    }
    return $value
}

# CELL BEHAVIOUR
# Only what the arc searches need: the output level just before the related pin's edge and the
# one it settles to after it, for given input levels and stored state. Input pins are those of
# direction input.
proc whetau::cells::inputs {cell} {
    set inputs {}
    dict for {pin attributes} [whetau::cells::get $cell pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    return $inputs
}

# fixed levels on some inputs: a dict of other inputs of the cell, each at 0 or 1
proc whetau::cells::check_levels {cell levels exclude where} {
    set inputs [whetau::cells::inputs $cell]
    if {[catch {dict size $levels}]} {
        whetau::fail "$where: '$levels' is not a list of pins and levels"
    }
    dict for {pin level} $levels {
        if {$pin ni $inputs || $pin in $exclude} {
            whetau::fail "$where: $pin is not another input of the cell"
        }
        if {$level ni {0 1}} {
            whetau::fail "$where: $pin has level '$level', not 0 or 1"
        }
    }
}

proc whetau::cells::kind {cell} {
    set group [whetau::cells::get $cell group]
    set kind [lindex $group 0]
    if {$kind ni {ff latch statetable}} {
        whetau::fail "cell table: $cell has group '$kind', not ff, latch or statetable"
    }
    if {$kind eq "statetable" && ![dict exists [whetau::cells::get $cell attributes] clock_gating_integrated_cell]} {
        whetau::fail "cell table: $cell has a statetable but is not a clock_gating_integrated_cell"
    }
    return $kind
}

proc whetau::cells::group_attribute {cell name} {
    set attributes [lrange [whetau::cells::get $cell group] 2 end]
    if {![dict exists $attributes $name]} {
        whetau::fail "cell table: the group of $cell has no $name"
    }
    return [dict get $attributes $name]
}

# the clock gate's enable pin, the one pin marked clock_gate_enable_pin
proc whetau::cells::enable_pin {cell} {
    set found {}
    dict for {pin attributes} [whetau::cells::get $cell pins] {
        if {[dict exists $attributes clock_gate_enable_pin] && [dict get $attributes clock_gate_enable_pin]} {
            lappend found $pin
        }
    }
    if {[llength $found] != 1} {
        whetau::fail "cell table: $cell needs exactly one clock_gate_enable_pin, has [llength $found]"
    }
    return [lindex $found 0]
}

# Output level after the related pin's edge. A flop takes next_state unless its clear or preset
# is active, a latch keeps data_in as it closes, a clock gate passes the clock where the enable
# was high as the clock rose.
proc whetau::cells::after {cell levels state} {
    switch -- [whetau::cells::kind $cell] {
        ff {
            set attributes [lrange [whetau::cells::get $cell group] 2 end]
            set all [dict merge $levels [list [lindex [whetau::cells::get $cell group] 1 0] $state]]
            foreach {name value} {clear 0 preset 1} {
                if {[dict exists $attributes $name] && [whetau::cells::evaluate [dict get $attributes $name] $all]} {
                    return $value
                }
            }
            return [whetau::cells::evaluate [whetau::cells::group_attribute $cell next_state] $all]
        }
        latch {
            return [whetau::cells::evaluate [whetau::cells::group_attribute $cell data_in] $levels]
        }
        statetable {
            return [dict get $levels [whetau::cells::enable_pin $cell]]
        }
    }
}

# Output level before the related pin's edge: a flop shows its state, an open latch its data,
# a clock gate is low while its clock is.
proc whetau::cells::before {cell levels state} {
    switch -- [whetau::cells::kind $cell] {
        ff { return $state }
        latch { return [whetau::cells::evaluate [whetau::cells::group_attribute $cell data_in] $levels] }
        statetable { return 0 }
    }
}

# clear or preset active under the given levels
proc whetau::cells::forced {cell levels} {
    if {[whetau::cells::kind $cell] ne "ff"} {
        return 0
    }
    set attributes [lrange [whetau::cells::get $cell group] 2 end]
    set all [dict merge $levels [list [lindex [whetau::cells::get $cell group] 1 0] 0]]
    foreach name {clear preset} {
        if {[dict exists $attributes $name] && [whetau::cells::evaluate [dict get $attributes $name] $all]} {
            return 1
        }
    }
    return 0
}
