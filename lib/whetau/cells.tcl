namespace eval whetau::cells {
    variable table {}
    variable loaded 0
    variable required {ports supplies pins output ff constraints delays capacitance}
    variable optional {loops}   ;# storage loop nets, for the regeneration time constant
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
