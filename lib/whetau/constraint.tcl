namespace eval whetau::constraint {
    variable tmax 1e-12         ;# from the convergence run in doc/convergence.md
    variable tolerance 0.5e-12
    variable pushout 1.1
    variable rail 0.1
    variable settle 1e-9
    variable may_fail {m_tcq}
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

proc whetau::constraint::deck {cell corner context arc clock_slew slews {probe {}}} {
    variable tmax
    variable tolerance
    variable pushout
    variable rail
    variable settle
    set map [whetau::deck::base_map $cell $corner $context]
    set options [dict get $context options]
    dict set map TMAX [whetau::literal [expr {[dict exists $options tmax] ? [dict get $options tmax] : $tmax}]]
    dict set map TOLERANCE [whetau::literal $tolerance]
    dict set map PUSHOUT $pushout
    dict set map RAIL $rail
    dict set map SETTLE [whetau::literal $settle]
    dict set map PIN [dict get $arc pin]
    dict set map TIMING_TYPE [dict get $arc type]
    dict set map CONSTRAINT [dict get $arc edge]
    dict set map CLOCK_SLEW [whetau::literal [expr {$clock_slew * 1e-9}]]
    dict set map LOAD [whetau::literal [dict get $context load]]
    dict set map SIDE ""
    set map [dict merge $map [whetau::constraint::stimulus [dict get $arc type] [dict get $arc edge]]]

    if {[llength $probe] && [llength $probe] != [llength $slews]} {
        whetau::fail "probe offsets and slews differ in count"
    }
    set values {}
    set i 0
    foreach slew $slews {
        lappend values "let sd\[$i\] = [whetau::literal [expr {$slew * 1e-9}]]"
        if {[llength $probe]} {
            lappend values "let xprobe\[$i\] = [whetau::literal [lindex $probe $i]]"
        }
        incr i
    }
    dict set map POINTS [llength $slews]
    dict set map POINT_VALUES [join $values \n]
    dict set map PROBE [expr {[llength $probe] > 0}]
    return [whetau::deck::fill [whetau::deck::template constraint] $map]
}

proc whetau::constraint::figures {count {probe 0}} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach name {pushout_pass pushout_fail passfail_pass passfail_fail tcqref steps bracket store converged} {
            lappend names ${name}_$i
        }
        if {$probe} {
            lappend names probe_tcq_$i probe_qend_$i
        }
    }
    return $names
}
