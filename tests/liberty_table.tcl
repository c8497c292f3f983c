source [file join [file dirname [info script]] liberty_edit.tcl]

# TABLE READER
# One constraint table of a cell's own pin (not of its test_cell), as
# {index_1 {...} index_2 {...} values {{row} ...}}, in the Liberty's time unit.
proc group_span {text head from to} {
    set first [string first $head $text $from]
    if {$first < 0 || $first > $to} {
        return {}
    }
    return [list $first [group_end $text $first]]
}

proc quoted_numbers {text where} {
    set out {}
    foreach item [regexp -all -inline {"[^"]*"} $text] {
        foreach value [split [string trim $item \"] ,] {
            set value [string trim $value]
            if {![whetau::is_number $value]} {
                error "$where: '$value' is not a number"
            }
            lappend out $value
        }
    }
    return $out
}

proc liberty_table {text cell pin related type edge} {
    set span [group_span $text "cell (\"$cell\")" 0 [string length $text]]
    if {![llength $span]} {
        error "no cell $cell in the Liberty"
    }
    lassign $span cell_first cell_end
    set test [group_span $text "test_cell ()" $cell_first $cell_end]
    set at $cell_first
    while 1 {
        set pin_span [group_span $text "pin (\"$pin\")" $at $cell_end]
        if {![llength $pin_span]} {
            error "no pin $pin in $cell outside its test_cell"
        }
        lassign $pin_span pin_first pin_end
        if {![llength $test] || $pin_first < [lindex $test 0] || $pin_first > [lindex $test 1]} {
            break
        }
        set at $pin_end
    }
    set at $pin_first
    while 1 {
        set timing [group_span $text "timing ()" $at $pin_end]
        if {![llength $timing]} {
            error "no $type timing of $pin against $related in $cell"
        }
        set body [string range $text {*}$timing]
        if {[string first "related_pin : \"$related\";" $body] >= 0
                && [string first "timing_type : \"$type\";" $body] >= 0} {
            break
        }
        set at [lindex $timing 1]
    }
    set table [group_span $text "$edge (" {*}$timing]
    if {![llength $table]} {
        error "no $edge in the $type timing of $cell $pin"
    }
    set body [string range $text {*}$table]
    set where "$cell $pin $type $edge"
    set out {}
    foreach name {index_1 index_2} {
        if {![regexp "$name\\s*\\((\[^)\]*)\\)" $body -> list]} {
            error "$where: no $name"
        }
        dict set out $name [quoted_numbers $list "$where $name"]
    }
    if {![regexp {values\s*\(([^)]*)\)} $body -> list]} {
        error "$where: no values"
    }
    set rows {}
    foreach item [regexp -all -inline {"[^"]*"} $list] {
        lappend rows [quoted_numbers $item "$where values"]
    }
    if {[llength $rows] != [llength [dict get $out index_1]]} {
        error "$where: [llength $rows] rows of values for [llength [dict get $out index_1]] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $out index_2]]} {
            error "$where: a row of [llength $row] values for [llength [dict get $out index_2]] index_2 values"
        }
    }
    dict set out values $rows
    return $out
}

proc written_at {table x y} {
    whetau::offgrid::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table values] $x $y
}

# written less direct, in s, with the verdict against the bound
proc judge {written direct} {
    set error [expr {$written - $direct}]
    list $error [expr {abs($error) <= $::bound}]
}
