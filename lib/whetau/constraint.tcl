namespace eval whetau::constraint {
    variable tmax 2e-12         ;# from the convergence run in doc/convergence.md
    variable tolerance 0.5e-12
    variable pushout 1.1
    variable rail 0.1
    variable settle 1e-9
    variable may_fail {m_tcq}
    variable step_limit 0.1e-12 ;# boundary shift allowed against a quarter of the step
    variable scale 40e-12       ;# clock-to-Q growth per e-fold near the boundary, shapes the search only
    variable near 10e-12        ;# warm margin with both neighbours
    variable spread 0.05        ;# of the neighbours' steps, added to that margin
    variable far 50e-12         ;# warm margin with one neighbour
    variable slope 0.6          ;# boundary shift per unit of slew step, added to that margin
}

# The template's step is accepted when both boundaries lie within the step limit of a run at a
# quarter of the step. Returns the larger shift.
proc whetau::constraint::step_shift {coarse fine} {
    set worst 0.0
    foreach name {pushout passfail} {
        foreach run [list $coarse $fine] {
            if {![dict exists $run $name] || ![whetau::is_number [dict get $run $name]]} {
                whetau::fail "step check: $name is missing or not a number in '$run'"
            }
        }
        set shift [expr {abs([dict get $coarse $name] - [dict get $fine $name])}]
        if {$shift > $worst} {
            set worst $shift
        }
    }
    return $worst
}

proc whetau::constraint::step_ok {coarse fine} {
    variable step_limit
    return [expr {[whetau::constraint::step_shift $coarse $fine] <= $step_limit}]
}

# ARC STIMULUS
# Setup arcs store the value D moves away from, hold arcs the value D moves to, so Q must move
# on the measured edge in both.
proc whetau::constraint::stimulus {type edge} {
    switch -glob -- $type {
        setup_* { set dir -1 }
        hold_* { set dir 1 }
        default { whetau::fail "constraint timing type '$type' is not setup or hold" }
    }
    switch -- $edge {
        rise_constraint { set from 0; set to 1 }
        fall_constraint { set from 1; set to 0 }
        default { whetau::fail "constraint table '$edge' is not rise_constraint or fall_constraint" }
    }
    if {$dir < 0} {
        set store $from
        set expect $to
    } else {
        set store $to
        set expect $from
    }
    return [dict create DIRECTION $dir FROM $from TO $to STORE $store PRIOR $from EXPECT $expect QRISE $expect]
}

# fragments with the closing check placed inside the bracket update
proc whetau::constraint::fragments {} {
    set map {}
    foreach name {stages reset choose criteria stimulus} {
        dict set map [string toupper $name] [whetau::deck::fragment $name]
    }
    dict set map UPDATE [string map [list @CLOSED@ [whetau::deck::fragment closed]] [whetau::deck::fragment update]]
    return $map
}

# up is {slew values}: the related-pin slew of the row before and its pushout values
proc whetau::constraint::deck {cell corner context arc clock_slew slews {probe {}} {up {}}} {
    variable tmax
    variable tolerance
    variable pushout
    variable rail
    variable settle
    variable scale
    variable near
    variable spread
    variable far
    variable slope
    if {[llength $probe] && [llength $probe] != [llength $slews]} {
        whetau::fail "probe offsets and slews differ in count"
    }
    set up_values {}
    set up_slew 0.0
    if {[llength $up]} {
        if {[llength $up] != 2} {
            whetau::fail "the row before must be given as {slew values}, got '$up'"
        }
        lassign $up up_slew up_values
        if {[llength $up_values] != [llength $slews]} {
            whetau::fail "the row before has [llength $up_values] values for [llength $slews] slews"
        }
        foreach value [list $up_slew {*}$up_values] {
            if {![whetau::is_number $value]} {
                whetau::fail "the row before has '$value' where a number is expected"
            }
        }
    }
    set map [whetau::deck::base_map $cell $corner $context]
    dict set map TMAX [whetau::deck::tmax [dict get $context options] $tmax]
    dict set map TOLERANCE [whetau::literal [expr {[dict exists $context tolerance] ? [dict get $context tolerance] : $tolerance}]]
    dict set map RAMP [whetau::literal [whetau::deck::ramp 1.0 [dict get $context header]]]
    dict set map PUSHOUT $pushout
    dict set map RAIL $rail
    dict set map SETTLE [whetau::literal $settle]
    dict set map SCALE [whetau::literal $scale]
    dict set map NEAR [whetau::literal $near]
    dict set map SPREAD $spread
    dict set map FAR [whetau::literal $far]
    dict set map SLOPE $slope
    dict set map PIN [dict get $arc pin]
    dict set map TIMING_TYPE [dict get $arc type]
    dict set map CONSTRAINT [dict get $arc edge]
    dict set map CLOCK_SLEW [whetau::literal [expr {$clock_slew * 1e-9}]]
    dict set map LOAD [whetau::literal [dict get $context load]]
    dict set map SIDE ""
    set map [dict merge $map [whetau::constraint::stimulus [dict get $arc type] [dict get $arc edge]] \
        [whetau::constraint::fragments]]

    set values {}
    set i 0
    foreach slew $slews {
        lappend values "let sd\[$i\] = [whetau::literal [expr {$slew * 1e-9}]]"
        if {[llength $probe]} {
            lappend values "let xprobe\[$i\] = [whetau::literal [lindex $probe $i]]"
        }
        if {[llength $up_values]} {
            lappend values "let up_po\[$i\] = [whetau::literal [lindex $up_values $i]]"
        }
        incr i
    }
    dict set map POINTS [llength $slews]
    dict set map POINT_VALUES [join $values \n]
    dict set map PROBE [expr {[llength $probe] > 0}]
    dict set map HAS_UP [expr {[llength $up_values] > 0}]
    dict set map UP_CLOCK_SLEW [whetau::literal [expr {$up_slew * 1e-9}]]
    return [whetau::deck::fill [whetau::deck::template constraint] $map]
}

proc whetau::constraint::figures {count {probe 0}} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach name {pushout_pass pushout_fail passfail_pass passfail_fail tcqref steps fallbacks bracket store converged} {
            lappend names ${name}_$i
        }
        if {$probe} {
            lappend names probe_tcq_$i probe_qend_$i probe_passfail_$i probe_pushout_$i
        }
    }
    return $names
}

# One job a row: one arc and edge, one related-pin slew, every constrained-pin slew. A row after
# the first waits for the row before, whose pushout values start its searches.
proc whetau::constraint::jobs {cell corner context} {
    variable may_fail
    set jobs {}
    set grids [dict get $context grids]
    foreach entry [whetau::cells::get $cell constraints] {
        foreach type [dict get $entry types] {
            foreach edge {rise_constraint fall_constraint} {
                set key [list [dict get $entry pin] [dict get $entry related] $type $edge]
                set grid [whetau::header::table $grids $cell $key]
                set related [dict get $grid index_1]
                set constrained [dict get $grid index_2]
                set arc [dict create pin [dict get $entry pin] related [dict get $entry related] type $type edge $edge]
                set row 0
                set before {}
                foreach slew $related {
                    set id [list constraint $cell {*}$key $row]
                    set job [dict create id $id figures [whetau::constraint::figures [llength $constrained]] \
                        may_fail $may_fail arc $arc row $row index_1 $related index_2 $constrained]
                    if {$row == 0} {
                        dict set job deck [whetau::constraint::deck $cell $corner $context $arc $slew $constrained]
                    } else {
                        dict set job after [list $before]
                        dict set job build [list whetau::constraint::next_row $cell $corner $context $arc $slew \
                            $constrained [lindex $related [expr {$row - 1}]] $before]
                    }
                    lappend jobs $job
                    set before $id
                    incr row
                }
            }
        }
    }
    return $jobs
}

# deck of a row from the finished row before it
proc whetau::constraint::next_row {cell corner context arc slew slews up_slew before done} {
    set figures [dict get $done $before figures]
    set values {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend values [lindex [whetau::constraint::point $before $figures $i] 0]
    }
    return [whetau::constraint::deck $cell $corner $context $arc $slew $slews {} [list $up_slew $values]]
}

# A point whose bracket does not hold or whose search did not close fails the cell, because a
# table must never hold a default.
proc whetau::constraint::point {id figures i} {
    set where "constraint job '$id' point $i"
    if {![whetau::figure $figures bracket_$i $where]} {
        whetau::fail "$where: the bracket does not hold (the loose end must pass and the tight end must fail)"
    }
    if {![whetau::figure $figures store_$i $where]} {
        whetau::fail "$where: Q did not hold the stored value before the measured edge"
    }
    if {![whetau::figure $figures converged_$i $where]} {
        whetau::fail "$where: the search did not close to the tolerance within its step count"
    }
    set values {}
    foreach name {pushout_pass passfail_pass steps fallbacks tcqref} {
        lappend values [whetau::figure $figures ${name}_$i $where]
    }
    return $values
}

# Tables of a cell: the pushout values under the edge's own name, and the pass-fail values,
# transients and fallbacks of each point under the edge name with a suffix.
proc whetau::constraint::collect {cell jobs results} {
    set suffixes {"" _passfail _steps _fallbacks}
    set out {}
    set grid {}
    foreach job $jobs {
        set id [dict get $job id]
        set figures [whetau::pool::figures_of $results $job "$cell constraint"]
        set arc [dict get $job arc]
        set key [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
        set columns [lrepeat [llength $suffixes] {}]
        for {set i 0} {$i < [llength [dict get $job index_2]]} {incr i} {
            set point [lrange [whetau::constraint::point $id $figures $i] 0 end-1]
            set j 0
            foreach value $point {
                lset columns $j [concat [lindex $columns $j] [list $value]]
                incr j
            }
        }
        foreach suffix $suffixes values $columns {
            dict set grid $key [dict get $arc edge]$suffix [dict get $job row] $values
        }
        dict set out $key arc [dict remove $arc edge]
        dict set out $key index_1 [dict get $job index_1]
        dict set out $key index_2 [dict get $job index_2]
    }
    dict for {key filled} [whetau::tables $grid] {
        dict set out $key [dict merge [dict get $out $key] $filled]
    }
    return $out
}
