namespace eval whetau::delay {
    variable tmax 2e-12
    variable span 8e-9          ;# settling at the table's largest load, beyond a fixed 1 ns
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable rail 0.1           ;# share of the supply the output may be off its stored value
}

# ARC KINDS
proc whetau::delay::kind {arc} {
    set type [dict get $arc timing_type]
    set sense [dict get $arc timing_sense]
    switch -- $type/$sense {
        rising_edge/non_unate { return edge }
        combinational/positive_unate { return combinational }
        clear/positive_unate { return clear }
    }
    whetau::fail "delay arc [dict get $arc related] to [dict get $arc pin]: $type $sense is not an arc the delay step measures"
}

# Each output edge is paired with the related pin's edge that starts it. A rising_edge arc makes
# both output edges from a rising related pin.
proc whetau::delay::edges {arc} {
    return [dict get {edge {rise rise fall rise} combinational {rise rise fall fall} clear {fall fall}} [whetau::delay::kind $arc]]
}

# tables of an arc, in the order of the tables variable
proc whetau::delay::tables_of {arc} {
    variable tables
    set names {}
    foreach {edge trigger} [whetau::delay::edges $arc] {
        lappend names cell_$edge ${edge}_transition
    }
    return [lmap table $tables {expr {$table in $names ? $table : [continue]}}]
}

proc whetau::delay::sides_of {arc} {
    return [expr {[dict exists $arc sides] ? [dict get $arc sides] : {{}}}]
}

proc whetau::delay::key_of {arc} {
    return [list [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type]]
}

# PIN ROLES
# Every input is driven: the related pin makes the measured edges, the side pins sit at their
# levels and the one input left over is the data pin. A clear arc also pulses the clock, which
# then rests at its side level.
proc whetau::delay::roles {cell arc side} {
    set kind [whetau::delay::kind $arc]
    set where "$cell delay arc [dict get $arc related] to [dict get $arc pin] under side state {$side}"
    set inputs {}
    set clock ""
    dict for {pin attributes} [whetau::cells::get $cell pins] {
        if {[dict get $attributes direction] ne "input"} continue
        lappend inputs $pin
        if {[dict exists $attributes clock] && [dict get $attributes clock]} {
            set clock $pin
        }
    }
    set related [dict get $arc related]
    if {$related ni $inputs} {
        whetau::fail "$where: related pin $related is not an input"
    }
    whetau::cells::check_levels $cell $side [list $related] "$where: side pin"
    set rest [lmap pin $inputs {expr {$pin eq $related || [dict exists $side $pin] ? [continue] : $pin}}]
    set roles [dict create kind $kind related $related data "" clock "" levels $side]
    if {$kind eq "combinational"} {
        if {[llength $rest]} {
            whetau::fail "$where: inputs [join $rest {, }] have no level"
        }
        return $roles
    }
    if {[llength $rest] != 1} {
        whetau::fail "$where: exactly one input must be left to toggle, found [expr {[llength $rest] ? [join $rest {, }] : {none}}]"
    }
    dict set roles data [lindex $rest 0]
    if {$kind eq "clear"} {
        if {$clock eq "" || ![dict exists $side $clock]} {
            whetau::fail "$where: the side state must give the clock pin its level"
        }
        dict set roles clock $clock
        dict unset roles levels $clock
    }
    return $roles
}

# source lines of every input
proc whetau::delay::sources {roles vdd} {
    set lines [list "vrelated [string tolower [dict get $roles related]] 0 pwl(0 0 1n 0)"]
    if {[dict get $roles data] ne ""} {
        lappend lines "vdata [string tolower [dict get $roles data]] 0 pwl(0 0 1n 0)"
    }
    if {[dict get $roles clock] ne ""} {
        lappend lines "vclock [string tolower [dict get $roles clock]] 0 pwl(0 0 1n 0)"
    }
    dict for {pin level} [dict get $roles levels] {
        set net [string tolower $pin]
        lappend lines "vside_$net $net 0 [expr {$level ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# MEASURES
# Output edge n is measured from the time m(n); the output must sit at the opposite rail there.
proc whetau::delay::measures {arc output} {
    set related [string tolower [dict get $arc related]]
    set results {}
    set measure {}
    set print {}
    set n 0
    foreach {edge trigger} [whetau::delay::edges $arc] {
        set at "\$&m[incr n]"
        set names [list cell_$edge ${edge}_transition qbefore_$edge]

        # Results restart at zero for each load, so a measure that fails without an error line
        # never prints the value of the load before.
        foreach name $names {
            lappend results "let r_$name = 0"
            lappend measure "  let r_$name = 0"
            lappend print "  echo ${name}_\$&k = \$&r_$name"
        }
        if {$edge eq "rise"} {
            set slew "trig v($output) val=\$&vlow_rise rise=1 td=$at targ v($output) val=\$&vhigh_rise rise=1 td=$at"
        } else {
            set slew "trig v($output) val=\$&vhigh_fall fall=1 td=$at targ v($output) val=\$&vlow_fall fall=1 td=$at"
        }
        lappend measure "  meas tran m_cell_$edge trig v($related) val=\$&vin_$trigger $trigger=1 td=$at targ v($output) val=\$&vout_$edge $edge=1 td=$at"
        lappend measure "  meas tran m_${edge}_transition $slew"
        lappend measure "  meas tran m_qbefore_$edge find v($output) at=$at"
        lappend measure "  let r_cell_$edge = m_cell_$edge"
        lappend measure "  let r_${edge}_transition = m_${edge}_transition / derate"
        lappend measure "  let r_qbefore_$edge = m_qbefore_$edge / vdd"
    }
    return [dict create RESULTS [join $results \n] MEASURE [join $measure \n] PRINT [join $print \n]]
}

proc whetau::delay::figures {arc count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach {edge trigger} [whetau::delay::edges $arc] {
            lappend names cell_${edge}_$i ${edge}_transition_$i qbefore_${edge}_$i
        }
    }
    return $names
}

# DECKS AND JOBS

proc whetau::delay::deck {cell corner context arc side slew loads} {
    variable tmax
    variable span
    set header [dict get $context header]
    set roles [whetau::delay::roles $cell $arc $side]
    set time [whetau::unit_scale [dict get $header time_unit] time]
    set farad [whetau::unit_scale [dict get $header capacitive_load_unit] capacitance]
    set map [whetau::deck::base_map $cell $corner $context]
    set output [string tolower [dict get $arc pin]]

    set stimulus [whetau::deck::fragment delay_[dict get $roles kind]]
    if {[dict get $roles clock] ne ""} {
        set stimulus [string map [list @CLOCK_LEVEL@ [dict get $side [dict get $roles clock]]] $stimulus]
    }
    dict set map STIMULUS $stimulus
    dict set map SOURCES [whetau::delay::sources $roles [dict get $map VDD]]
    set map [dict merge $map [whetau::delay::measures $arc $output]]

    dict set map PIN [dict get $arc pin]
    dict set map RELATED [dict get $arc related]
    dict set map TIMING_TYPE [dict get $arc timing_type]
    dict set map SIDE [expr {[dict size $side] ? [join [lmap {pin level} $side {string cat $pin=$level}]] : "without side state"}]
    dict set map OUTPUT $output
    dict set map TMAX [whetau::deck::tmax [dict get $context options] $tmax]
    dict set map RAMP [whetau::literal [expr {[whetau::deck::ramp $slew $header] * $time}]]
    foreach {name attribute} {INPUT input_threshold OUTPUT output_threshold SLEW_LOWER slew_lower_threshold SLEW_UPPER slew_upper_threshold} {
        foreach edge {rise fall} {
            dict set map ${name}_[string toupper $edge] [expr {[dict get $header ${attribute}_pct_$edge] / 100.0}]
        }
    }
    dict set map DERATE [dict get $header slew_derate_from_library]
    # The kit sizes each cell's load index to its drive, so the largest load sets the output's
    # time constant. 8 ns is over five of them for every cell here (1.8 ns at most, 20 to 80%,
    # at the largest load), and the stored-value check fails a run that has not settled.
    set largest [expr {[tcl::mathfunc::max {*}$loads] * $farad}]
    if {$largest <= 0} {
        whetau::fail "$cell delay arc [dict get $arc related] to [dict get $arc pin]: the largest load is not positive"
    }
    dict set map DRIVE [whetau::literal [expr {$span / 5.0 / $largest}]]
    set values {}
    set i 0
    foreach load $loads {
        lappend values "let loads\[$i\] = [whetau::literal [expr {$load * $farad}]]"
        incr i
    }
    dict set map LOADS [llength $loads]
    dict set map LOAD_VALUES [join $values \n]
    return [whetau::deck::fill [whetau::deck::template delay] $map]
}

proc whetau::delay::job {cell corner context arc side row slews loads} {
    set id [list delay $cell [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type] $side $row]
    return [dict create id $id deck [whetau::delay::deck $cell $corner $context $arc $side [lindex $slews $row] $loads] \
        figures [whetau::delay::figures $arc [llength $loads]] may_fail {} \
        arc $arc side $side row $row slews $slews loads $loads]
}

# Index values come from the arc's first table. One job measures every table of a row, so the
# other tables of the arc must share them.
proc whetau::delay::grid {cell context arc} {
    set grids [dict get $context grids]
    set key [whetau::delay::key_of $arc]
    set tables [whetau::delay::tables_of $arc]
    set grid [whetau::header::table $grids $cell [list {*}$key [lindex $tables 0]]]
    foreach table [lrange $tables 1 end] {
        set other [whetau::header::table $grids $cell [list {*}$key $table]]
        foreach axis {index_1 index_2} {
            if {![dict exists $other $axis] || ![dict exists $grid $axis] || [dict get $other $axis] ne [dict get $grid $axis]} {
                whetau::fail "$cell: the kit's $table of [join $key { }] has other index values than its [lindex $tables 0]"
            }
        }
    }
    return $grid
}

# one job a row: one input slew, every load, for each side state
proc whetau::delay::jobs {cell corner context} {
    set jobs {}
    foreach arc [whetau::cells::get $cell delays] {
        set grid [whetau::delay::grid $cell $context $arc]
        set slews [dict get $grid index_1]
        set loads [dict get $grid index_2]
        foreach side [whetau::delay::sides_of $arc] {
            for {set row 0} {$row < [llength $slews]} {incr row} {
                lappend jobs [whetau::delay::job $cell $corner $context $arc $side $row $slews $loads]
            }
        }
    }
    return $jobs
}

# COLLECT
# Each table takes the largest value of the arc's side states at every point, because the
# written arc carries no when condition. The side state of each value is kept in slowest, and
# every side state's own tables in by_side.
proc whetau::delay::collect {cell jobs results} {
    variable rail
    set out {}
    set grid {}
    foreach job $jobs {
        set id [dict get $job id]
        set figures [whetau::pool::figures_of $results $job "$cell delay"]
        set arc [dict get $job arc]
        set side [dict get $job side]
        set key [whetau::delay::key_of $arc]
        set loads [dict get $job loads]
        set where "$cell delay job '$id'"
        set row [dict create]
        for {set i 0} {$i < [llength $loads]} {incr i} {
            foreach {edge trigger} [whetau::delay::edges $arc] {
                set stored [expr {$edge eq "rise" ? 0.0 : 1.0}]
                if {abs([whetau::figure $figures qbefore_${edge}_$i $where] - $stored) > $rail} {
                    whetau::fail "$where: [dict get $arc pin] was not at the stored value before its $edge at load $i"
                }
                foreach table [list cell_$edge ${edge}_transition] {
                    set value [whetau::figure $figures ${table}_$i $where]
                    if {$value <= 0} {
                        whetau::fail "$where: $table at load $i is $value s"
                    }
                    dict lappend row $table $value
                }
            }
        }
        dict for {table values} $row {
            dict set grid [list $key $side] $table [dict get $job row] $values
        }
        dict set out $key arc $arc
        dict set out $key index_1 [dict get $job slews]
        dict set out $key index_2 $loads
    }
    set filled [whetau::tables $grid]

    dict for {key entry} $out {
        set arc [dict get $entry arc]
        set sides [lmap side [whetau::delay::sides_of $arc] {expr {[dict exists $filled [list $key $side]] ? $side : [continue]}}]
        foreach side $sides {
            set own [dict get $filled [list $key $side]]
            dict for {table rows} $own {
                if {[llength $rows] != [llength [dict get $entry index_1]]} {
                    whetau::fail "$cell delay [join $key { }] under side state {$side}: $table has [llength $rows] of [llength [dict get $entry index_1]] rows"
                }
            }
            dict set out $key by_side $side $own
        }
        foreach table [whetau::delay::tables_of $arc] {
            set worst {}
            set slowest {}
            foreach side $sides {
                set rows [dict get $filled [list $key $side] $table]
                if {$worst eq ""} {
                    set worst $rows
                    set slowest [lmap values $rows {lrepeat [llength $values] $side}]
                    continue
                }
                set merged {}
                set names {}
                foreach values $rows kept $worst named $slowest {
                    set row {}
                    set row_names {}
                    foreach value $values old $kept name $named {
                        if {$value > $old} {
                            lappend row $value
                            lappend row_names $side
                        } else {
                            lappend row $old
                            lappend row_names $name
                        }
                    }
                    lappend merged $row
                    lappend names $row_names
                }
                set worst $merged
                set slowest $names
            }
            dict set out $key $table $worst
            dict set out $key slowest $table $slowest
        }
    }
    return $out
}
