namespace eval whetau::delay {
    variable tmax 2e-12
    variable drive 4000.0       ;# ohms, sizes the settling time only
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

proc whetau::delay::deck {cell corner context arc slew loads} {
    variable tmax
    variable drive
    set header [dict get $context header]
    set map [whetau::deck::base_map $cell $corner $context]
    dict set map TMAX [whetau::deck::tmax [dict get $context options] $tmax]
    dict set map PIN [dict get $arc pin]
    dict set map RELATED [dict get $arc related]
    dict set map SLEW [whetau::literal [expr {$slew * 1e-9}]]
    dict set map RAMP [whetau::literal [expr {[whetau::deck::ramp $slew $header] * 1e-9}]]
    dict set map INPUT_THRESHOLD [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    dict set map OUTPUT_THRESHOLD [expr {[dict get $header output_threshold_pct_rise] / 100.0}]
    dict set map SLEW_LOWER [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    dict set map SLEW_UPPER [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    dict set map DERATE [dict get $header slew_derate_from_library]
    dict set map DRIVE $drive
    dict set map SIDE ""
    set values {}
    set i 0
    foreach load $loads {
        lappend values "let loads\[$i\] = [whetau::literal [expr {$load * 1e-12}]]"
        incr i
    }
    dict set map LOADS [llength $loads]
    dict set map LOAD_VALUES [join $values \n]
    return [whetau::deck::fill [whetau::deck::template delay] $map]
}

proc whetau::delay::figures {count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach name {cell_rise cell_fall rise_transition fall_transition qbefore_rise qbefore_fall} {
            lappend names ${name}_$i
        }
    }
    return $names
}

# one job a row: one input slew, every load
proc whetau::delay::jobs {cell corner context} {
    set jobs {}
    set grids [dict get $context grids]
    foreach arc [whetau::cells::get $cell delays] {
        set grid [whetau::header::table $grids $cell [list [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type] cell_rise]]
        set slews [dict get $grid index_1]
        set loads [dict get $grid index_2]
        set row 0
        foreach slew $slews {
            set id [list delay $cell [dict get $arc pin] [dict get $arc related] $row]
            lappend jobs [dict create id $id deck [whetau::delay::deck $cell $corner $context $arc $slew $loads] \
                figures [whetau::delay::figures [llength $loads]] may_fail {} \
                arc $arc row $row slews $slews loads $loads]
            incr row
        }
    }
    return $jobs
}

proc whetau::delay::collect {cell jobs results} {
    variable tables
    set out {}
    set grid {}
    foreach job $jobs {
        set id [dict get $job id]
        set figures [whetau::pool::figures_of $results $job "$cell delay"]
        set arc [dict get $job arc]
        set key [list [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type]]
        set loads [dict get $job loads]
        set where "$cell delay job '$id'"
        set row [dict create]
        for {set i 0} {$i < [llength $loads]} {incr i} {
            if {abs([whetau::figure $figures qbefore_rise_$i $where]) > 0.1 || abs([whetau::figure $figures qbefore_fall_$i $where] - 1.0) > 0.1} {
                whetau::fail "$where: Q was not at the stored value before load $i"
            }
            foreach table $tables {
                set value [whetau::figure $figures ${table}_$i $where]
                if {$value <= 0} {
                    whetau::fail "$where: $table at load $i is $value s"
                }
                dict lappend row $table $value
            }
        }
        dict for {table values} $row {
            dict set grid $key $table [dict get $job row] $values
        }
        dict set out $key arc $arc
        dict set out $key index_1 [dict get $job slews]
        dict set out $key index_2 $loads
    }
    dict for {key filled} [whetau::tables $grid] {
        dict set out $key [dict merge [dict get $out $key] $filled]
    }
    return $out
}
