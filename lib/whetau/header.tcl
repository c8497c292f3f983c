namespace eval whetau::header {
    variable memo {}

    variable units {delay_model time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit}
    variable numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
}

# FILE MEMO

# The kit Liberty is about 14 MB, so it is read once per process and kept with its
# size and modification time. A changed file is read again.
proc whetau::header::cached {path} {
    variable memo
    set path [file normalize $path]
    if {![file readable $path] || ![file isfile $path]} {
        whetau::fail "cannot read Liberty $path"
    }
    set stamp [list [file size $path] [file mtime $path]]
    if {[dict exists $memo $path stamp] && [dict get $memo $path stamp] eq $stamp} {
        return $path
    }

    set f [open $path r]
    fconfigure $f -encoding iso8859-1
    set text [read $f]
    close $f

    # header ends where the first cell group starts, and the cut library group is closed
    if {[regexp -indices {\mcell\s*\(} $text first]} {
        set tokens [concat [tokens [string range $text 0 [lindex $first 0]-1]] [list "\}"]]
    } else {
        set tokens [tokens $text]
    }
    try {
        set tree [parse $tokens]
    } trap WHETAU {message} {
        whetau::fail "Liberty $path header: $message"
    }

    dict set memo $path [dict create stamp $stamp text $text tree $tree cells {}]
    return $path
}

# LIBERTY SYNTAX

# Table values are dropped before tokenising. Nothing downstream reads them, and they
# make up most of a cell's text.
proc whetau::header::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    regsub -all {\mvalues\s*\([^)]*\)\s*;?} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

proc whetau::header::unquote {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# nodes are {attr NAME VALUE {}}, {complex NAME ARGS {}} or {group NAME ARGS CHILDREN}
proc whetau::header::parse {tokens} {
    set i 0
    set nodes [statements $tokens i]
    if {$i < [llength $tokens]} {
        whetau::fail "unbalanced '\}' at token $i"
    }
    return $nodes
}

proc whetau::header::statements {tokens indexVar} {
    upvar 1 $indexVar i
    set nodes {}
    while {$i < [llength $tokens]} {
        set token [lindex $tokens $i]
        if {$token eq "\}"} {
            break
        }
        if {$token eq ";"} {
            incr i
            continue
        }
        lappend nodes [statement $tokens i]
    }
    return $nodes
}

proc whetau::header::statement {tokens indexVar} {
    upvar 1 $indexVar i
    set count [llength $tokens]
    set name [lindex $tokens $i]
    if {$name in {( ) \{ : ,}} {
        whetau::fail "unexpected '$name' at token $i"
    }
    set next [lindex $tokens [incr i]]

    # simple attribute
    if {$next eq ":"} {
        incr i
        set value {}
        while {$i < $count && [lindex $tokens $i] ni {; \}}} {
            lappend value [unquote [lindex $tokens $i]]
            incr i
        }
        if {[lindex $tokens $i] eq ";"} {
            incr i
        }
        return [list attr $name [join $value " "] {}]
    }

    if {$next ne "("} {
        whetau::fail "expected ':' or '(' after '$name'"
    }
    incr i
    set arguments {}
    while {$i < $count && [lindex $tokens $i] ne ")"} {
        set token [lindex $tokens $i]
        if {$token in {( \{ \} ; :}} {
            whetau::fail "unexpected '$token' in the arguments of '$name'"
        }
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
        incr i
    }
    if {$i >= $count} {
        whetau::fail "unclosed '(' after '$name'"
    }
    incr i

    # complex attribute
    if {[lindex $tokens $i] ne "\{"} {
        if {[lindex $tokens $i] eq ";"} {
            incr i
        }
        return [list complex $name $arguments {}]
    }

    # group
    incr i
    set children [statements $tokens i]
    if {$i >= $count} {
        whetau::fail "group $name ($arguments) is not closed"
    }
    incr i
    return [list group $name $arguments $children]
}

proc whetau::header::children {nodes kind name} {
    set found {}
    foreach node $nodes {
        if {[lindex $node 0] eq $kind && [lindex $node 1] eq $name} {
            lappend found $node
        }
    }
    return $found
}

# value of a simple attribute, or the default when it is absent
proc whetau::header::attribute {nodes name {default ""}} {
    set found [children $nodes attr $name]
    if {[llength $found] == 0} {
        return $default
    }
    return [lindex $found end 2]
}

proc whetau::header::number {path what text} {
    if {![whetau::is_number $text]} {
        whetau::fail "Liberty $path: $what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# HEADER

proc whetau::header::required {path attributes name} {
    if {![dict exists $attributes $name]} {
        whetau::fail "Liberty $path: missing library attribute $name"
    }
    return [dict get $attributes $name]
}

proc whetau::header::library {path} {
    variable memo
    set tree [dict get $memo $path tree]
    set library [lindex [children $tree group library] 0]
    if {$library eq ""} {
        whetau::fail "Liberty $path has no library group"
    }
    return $library
}

proc whetau::header::load {path} {
    variable units
    variable numbers
    set path [cached $path]
    set library [library $path]
    set nodes [lindex $library 3]

    set attributes {}
    foreach node $nodes {
        if {[lindex $node 0] eq "attr"} {
            dict set attributes [lindex $node 1] [lindex $node 2]
        }
    }

    set header [dict create library [lindex $library 2 0]]
    foreach name $units {
        set value [required $path $attributes $name]
        if {$name ne "delay_model" && ![regexp {^[0-9.]+\s*[A-Za-z]+$} $value]} {
            whetau::fail "Liberty $path: $name is '$value', not a unit"
        }
        dict set header $name $value
    }

    set load [children $nodes complex capacitive_load_unit]
    if {[llength $load] == 0} {
        whetau::fail "Liberty $path: missing library attribute capacitive_load_unit"
    }
    set load [lindex $load end 2]
    if {[llength $load] != 2} {
        whetau::fail "Liberty $path: capacitive_load_unit is '$load', not a scale and a unit"
    }
    dict set header capacitive_load_unit [list [number $path capacitive_load_unit [lindex $load 0]] [lindex $load 1]]

    # units the written Liberty scales its values by, checked here so a run never ends on them
    foreach {name kind} {time_unit time capacitive_load_unit capacitance} {
        try {
            whetau::unit_scale [dict get $header $name] $kind
        } trap WHETAU {message} {
            whetau::fail "Liberty $path: $name '[dict get $header $name]' is not one Whetau writes"
        }
    }

    foreach name $numbers {
        dict set header $name [number $path $name [required $path $attributes $name]]
    }

    # operating conditions named as the default
    set default [required $path $attributes default_operating_conditions]
    dict set header default_operating_conditions $default
    set conditions {}
    foreach group [children $nodes group operating_conditions] {
        if {[lindex $group 2 0] eq $default} {
            set conditions $group
        }
    }
    if {$conditions eq ""} {
        whetau::fail "Liberty $path: missing operating_conditions ($default) named by default_operating_conditions"
    }
    set operating [dict create name $default]
    foreach name {voltage process temperature tree_type} {
        set value [attribute [lindex $conditions 3] $name]
        if {$value eq ""} {
            whetau::fail "Liberty $path: missing $name in operating_conditions ($default)"
        }
        if {$name ne "tree_type"} {
            set value [number $path "operating_conditions $name" $value]
        }
        dict set operating $name $value
    }
    dict set header operating_conditions $operating

    # supplies
    set supplies {}
    foreach node [children $nodes complex voltage_map] {
        set arguments [lindex $node 2]
        if {[llength $arguments] != 2} {
            whetau::fail "Liberty $path: voltage_map is '$arguments', not a supply and a voltage"
        }
        lassign $arguments supply volts
        dict set supplies $supply [number $path "voltage_map $supply" $volts]
    }
    if {[dict size $supplies] == 0} {
        whetau::fail "Liberty $path: missing library attribute voltage_map"
    }
    dict set header voltage_map $supplies
    return $header
}

# INDEX GRIDS

proc whetau::header::template {path name} {
    set nodes [lindex [library $path] 3]
    foreach group [children $nodes group lu_table_template] {
        if {[lindex $group 2 0] eq $name} {
            return [lindex $group 3]
        }
    }
    return {}
}

proc whetau::header::cell_group {path cell} {
    variable memo
    set text [dict get $memo $path text]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        whetau::fail "bad cell name '$cell'"
    }
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $text match]} {
        whetau::fail "cell $cell not found in Liberty $path"
    }
    set start [lindex $match 0]

    # the group is cut at the next cell and must close before it
    if {[regexp -indices -start [lindex $match 1] {\mcell\s*\(} $text next]} {
        set end [expr {[lindex $next 0] - 1}]
    } else {
        set end end
    }
    try {
        set tokens [tokens [string range $text $start $end]]
        set i 0
        set group [statement $tokens i]
    } trap WHETAU {message} {
        whetau::fail "Liberty $path cell $cell: $message"
    }
    return $group
}

proc whetau::header::index {path cell pin table group axis} {
    set found [children [lindex $group 3] complex $axis]
    if {[llength $found] == 0} {
        set found [children [template $path [lindex $group 2 0]] complex $axis]
    }
    if {[llength $found] == 0} {
        return {}
    }
    set values {}
    foreach item [split [join [lindex $found end 2] ,] ,] {
        set item [string trim $item]
        if {![whetau::is_number $item]} {
            whetau::fail "Liberty $path cell $cell pin $pin table $table: $axis holds '$item', not a number"
        }
        lappend values [expr {double($item)}]
    }
    if {[llength $values] == 0} {
        whetau::fail "Liberty $path cell $cell pin $pin table $table: $axis is empty"
    }
    return $values
}

proc whetau::header::grids {path cell} {
    variable memo
    variable tables
    set path [cached $path]
    if {[dict exists $memo $path cells $cell]} {
        return [dict get $memo $path cells $cell]
    }

    set result [dict create pins {}]
    foreach pin [children [lindex [cell_group $path $cell] 3] group pin] {
        set body [lindex $pin 3]
        set direction [attribute $body direction]
        if {$direction eq ""} {
            whetau::fail "Liberty $path cell $cell: pin [lindex $pin 2] has no direction"
        }
        foreach name [lindex $pin 2] {
            dict set result pins $name $direction
        }

        foreach timing [children $body group timing] {
            set related [attribute [lindex $timing 3] related_pin]
            set type [attribute [lindex $timing 3] timing_type combinational] ;# Liberty default
            foreach group [lindex $timing 3] {
                lassign $group kind table arguments
                if {$kind ne "group" || $table ni $tables} {
                    continue
                }
                foreach name [lindex $pin 2] {
                    set key [list $name $related $type $table]
                    if {[dict exists $result $key]} {
                        whetau::fail "Liberty $path cell $cell: two $table tables for pin $name, related pin '$related', $type"
                    }
                    set grid [dict create template [lindex $arguments 0]]
                    foreach axis {index_1 index_2} {
                        set values [index $path $cell $name $table $group $axis]
                        if {[llength $values]} {
                            dict set grid $axis $values
                        }
                    }
                    if {[dict exists $grid index_2] && ![dict exists $grid index_1]} {
                        whetau::fail "Liberty $path cell $cell pin $name table $table: index_2 without index_1"
                    }
                    dict set result $key $grid
                }
            }
        }
    }

    dict set memo $path cells $cell $result
    return $result
}

# one table's grid from the result of grids, where a step takes its index values
proc whetau::header::table {grids cell key} {
    if {![dict exists $grids $key]} {
        whetau::fail "$cell: the kit Liberty has no table $key to take the index from"
    }
    return [dict get $grids $key]
}
