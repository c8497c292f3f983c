namespace eval whetau::corner {
    # name {process vdd temp}
    variable table {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
        ff_n40C_1v95 {process ff vdd 1.95 temp -40}
    }
    variable default tt_025C_1v80
}

proc whetau::corner::default {} {
    variable default
    return $default
}

proc whetau::corner::get {name} {
    variable table
    if {![dict exists $table $name]} {
        whetau::fail "unknown corner '$name' (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

proc whetau::corner::kit_liberty {name {kit ""}} {
    whetau::corner::get $name
    set path [file join [whetau::kitdir $kit] libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
    if {![file readable $path]} {
        whetau::fail "kit Liberty for corner $name not found: $path"
    }
    return $path
}
