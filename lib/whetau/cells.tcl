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
    set loaded 0
    namespace eval ::whetau::cells [list source $path]

    # a table whose loops fail is dropped, so the next call loads it again and fails again
    set loaded 1
    if {[catch {
        foreach name [dict keys $table] {
            whetau::cells::check_loops $name
        }
    } message options]} {
        set table {}
        set loaded 0
        return -options $options $message
    }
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

# STORAGE LOOPS
# A loop resolves while its clock pin sits at one level, from the edge that brings it there. The
# names a cell may carry follow from its group: a flop has master and slave, a latch one loop
# latch and a clock gate one loop enable.
proc whetau::cells::single_pin {cell text where} {
    if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*$} $text -> bang pin prime]} {
        whetau::fail "cell table: $where of $cell is '$text', not a single pin"
    }
    set pins [whetau::cells::get $cell pins]
    if {![dict exists $pins $pin direction] || [dict get $pins $pin direction] ne "input"} {
        whetau::fail "cell table: $where of $cell names $pin, which is not an input of the cell"
    }
    return [list $pin [expr {([string length $bang] + [string length $prime]) % 2}]]
}

# the level at which the clock gate's statetable holds its state, from the rows of its clock pin
proc whetau::cells::holding_level {cell pin} {
    set inputs [lindex [whetau::cells::get $cell group] 1 0]
    set column [lsearch -exact $inputs $pin]
    if {$column < 0} {
        whetau::fail "cell table: the statetable of $cell does not read its clock pin $pin"
    }
    set holding {}
    set passing {}
    foreach row [split [whetau::cells::group_attribute $cell table] ,] {
        set fields [split $row :]
        if {[llength $fields] != 3 || [llength [lindex $fields 0]] != [llength $inputs]} {
            whetau::fail "cell table: statetable row '[string trim $row]' of $cell is not inputs : state : next"
        }
        set level [lindex $fields 0 $column]
        if {$level ni {L H}} {
            whetau::fail "cell table: statetable row '[string trim $row]' of $cell leaves $pin at '$level', not L or H"
        }
        if {[string trim [lindex $fields 2]] eq "N"} {
            lappend holding $level
        } else {
            lappend passing $level
        }
    }
    set holding [lsort -unique $holding]
    set passing [lsort -unique $passing]
    if {[llength $holding] != 1 || [llength $passing] != 1 || $holding eq $passing} {
        whetau::fail "cell table: the statetable of $cell does not hold at one level of $pin and pass at the other"
    }
    return [expr {$holding eq "H"}]
}

# Loop name to {pin PIN level 0|1 edge rise|fall}, the phase in which the loop resolves.
proc whetau::cells::loop_phases {cell} {
    set cell [whetau::cells::full $cell]
    set kind [whetau::cells::kind $cell]
    switch -- $kind {
        ff {
            lassign [whetau::cells::single_pin $cell [whetau::cells::group_attribute $cell clocked_on] clocked_on] pin inverted
            set storing [expr {1 - $inverted}]
            set names {master slave}
            set levels [list $storing [expr {1 - $storing}]]
        }
        latch {
            lassign [whetau::cells::single_pin $cell [whetau::cells::group_attribute $cell enable] enable] pin inverted
            set names {latch}
            set levels [list $inverted]
        }
        statetable {
            set found {}
            dict for {name attributes} [whetau::cells::get $cell pins] {
                if {[dict exists $attributes clock_gate_clock_pin] && [dict get $attributes clock_gate_clock_pin]} {
                    lappend found $name
                }
            }
            if {[llength $found] != 1} {
                whetau::fail "cell table: $cell needs exactly one clock_gate_clock_pin, has [llength $found]"
            }
            set pin [lindex $found 0]
            set level [whetau::cells::holding_level $cell $pin]

            # the attribute states the same edge a second time, and the two must agree
            set style [dict get [whetau::cells::get $cell attributes] clock_gating_integrated_cell]
            if {![regexp {^latch_(posedge|negedge)} $style -> closing]} {
                whetau::fail "cell table: $cell is a clock_gating_integrated_cell '$style', not latch_posedge or latch_negedge"
            }
            if {($closing eq "posedge") != $level} {
                whetau::fail "cell table: $cell is $style, but its statetable holds while $pin is [whetau::cells::level_name $level]"
            }
            set names {enable}
            set levels [list $level]
        }
    }
    set phases {}
    foreach name $names level $levels {
        dict set phases $name [dict create pin $pin level $level edge [expr {$level ? "rise" : "fall"}]]
    }
    return $phases
}

proc whetau::cells::level_name {level} {
    return [expr {$level ? "high" : "low"}]
}

proc whetau::cells::phase_text {phase} {
    dict with phase {
        return "while $pin is [whetau::cells::level_name $level] after its [expr {$edge eq "rise" ? "rising" : "falling"}] edge"
    }
}

proc whetau::cells::loop_phase {cell loop} {
    set phases [whetau::cells::loop_phases $cell]
    if {![dict exists $phases $loop]} {
        whetau::fail "cell table: [whetau::cells::full $cell] has no loop '$loop' in its group"
    }
    return [dict get $phases $loop]
}

# Every loop of the entry is one its group resolves, and names two nets. A cell without loops
# passes, since the key is optional.
proc whetau::cells::check_loops {cell} {
    set cell [whetau::cells::full $cell]
    set entry [whetau::cells::get $cell]
    if {![dict exists $entry loops]} {
        return
    }
    set loops [dict get $entry loops]
    if {[catch {dict size $loops}] || [dict size $loops] == 0} {
        whetau::fail "cell table: the loops of $cell are not a list of names and net pairs"
    }
    set phases [whetau::cells::loop_phases $cell]
    set kind [lindex [whetau::cells::get $cell group] 0]
    dict for {loop nets} $loops {
        if {![dict exists $phases $loop]} {
            set resolved [lmap {name phase} $phases {string cat "$name " [whetau::cells::phase_text $phase]}]
            whetau::fail "cell table: $cell has loop '$loop', but its $kind group resolves [join $resolved { and }]"
        }
        if {[llength $nets] != 2 || [lindex $nets 0] eq [lindex $nets 1]} {
            whetau::fail "cell table: loop $loop of $cell names '$nets', not two different nets"
        }
    }
}

# LOOP NETS IN THE NETLIST
# Each pair lists first the node the clocked input drives, then the forward inverter's output.
# The first net must lie on a channel switched by the loop's clock pin or a copy of it through
# inverters, and the second must be driven by an n and a p device whose gates are the first.
# A net pair in the wrong order fails the first or the second rule in all six cells.
proc whetau::cells::mosfets {cell netlist} {
    set subckt [whetau::netlist::subckt_text [whetau::read_file $netlist] $cell]
    if {$subckt eq ""} {
        whetau::fail "netlist $netlist holds no .subckt $cell"
    }
    set devices {}
    foreach line [lindex [whetau::netlist::parse_subckt $subckt] 1] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {[llength $words] < 6 || [string first = $model] >= 0} {
            whetau::fail "netlist $netlist: device line '$line' is not NAME D G S B MODEL"
        }
        if {[string match -nocase *pfet* $model]} {
            set type p
        } elseif {[string match -nocase *nfet* $model]} {
            set type n
        } else {
            whetau::fail "netlist $netlist: [lindex $words 0] is a $model, not a MOSFET"
        }
        lappend devices [dict create type $type gate [lindex $words 2] channel [list [lindex $words 1] [lindex $words 3]]]
    }
    return $devices
}

# the clock pin and the outputs of inverters it drives, in turn
proc whetau::cells::clock_nets {cell devices pin} {
    set rails {}
    dict for {net supply} [whetau::cells::get $cell supplies] {
        if {$supply ni {vgnd vpwr}} {
            whetau::fail "cell table: supply $net of $cell is '$supply', not vgnd or vpwr"
        }
        dict lappend rails [dict get {vgnd n vpwr p} $supply] $net
    }
    set clocks [list $pin]
    set grown 1
    while {$grown} {
        set grown 0
        foreach gate $clocks {
            set driven {n {} p {}}
            foreach device $devices {
                if {[dict get $device gate] ne $gate} continue
                set type [dict get $device type]
                lassign [dict get $device channel] a b
                if {$a in [dict get $rails $type]} {
                    dict lappend driven $type $b
                } elseif {$b in [dict get $rails $type]} {
                    dict lappend driven $type $a
                }
            }
            foreach net [dict get $driven n] {
                if {$net in [dict get $driven p] && $net ni $clocks} {
                    lappend clocks $net
                    set grown 1
                }
            }
        }
    }
    return $clocks
}

proc whetau::cells::check_loop_nets {cell netlist} {
    set cell [whetau::cells::full $cell]
    whetau::cells::check_loops $cell
    if {![dict exists [whetau::cells::get $cell] loops]} {
        whetau::fail "cell table: $cell has no loops entry"
    }
    set devices [whetau::cells::mosfets $cell $netlist]
    set known [lsort -unique [concat {*}[lmap device $devices {list [dict get $device gate] {*}[dict get $device channel]}]]]
    dict for {loop nets} [whetau::cells::get $cell loops] {
        set pin [dict get [whetau::cells::loop_phase $cell $loop] pin]
        set clocks [whetau::cells::clock_nets $cell $devices $pin]
        lassign $nets stored forward
        foreach net $nets {
            if {$net ni $known} {
                whetau::fail "loop $loop of $cell: net $net is on no device of the subcircuit in $netlist"
            }
        }

        set clocked 0
        set types {}
        foreach device $devices {
            set channel [dict get $device channel]
            if {$stored in $channel && [dict get $device gate] in $clocks} {
                set clocked 1
            }
            if {$forward in $channel && [dict get $device gate] eq $stored} {
                lappend types [dict get $device type]
            }
        }
        if {!$clocked} {
            set switching $pin
            if {[llength $clocks] > 1} {
                append switching " or its copies ([join [lrange $clocks 1 end] {, }])"
            }
            whetau::fail "loop $loop of $cell: the first net $stored is on no channel switched by $switching, so it is not the node the clocked input drives, and the two nets may be swapped"
        }
        if {"n" ni $types || "p" ni $types} {
            whetau::fail "loop $loop of $cell: the second net $forward is not driven by an n and a p device gated by $stored, so it is not the forward inverter's output, and the two nets may be swapped"
        }
    }
}
