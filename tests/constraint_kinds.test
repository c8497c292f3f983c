source [file join [file dirname [info script]] common.tcl]

# Searches of the new arc kinds at the first grid point (related and constrained slews 0.01 ns)
# on the extracted netlists with the default options, as make characterise runs them, each
# checked against direct runs.
set corner tt_025C_1v80
set slew 0.01
set cases [file join [file dirname [info script]] cases constraint]
set contexts {}
foreach cell {dlxtp_1 dlclkp_2 edfxtp_1 sdfxtp_1} {
    dict set contexts $cell [whetau::characterise::default_context $cell $corner]
}

proc arc {name} {
    lassign $name cell pin related type edge side
    whetau::constraint::arc $cell $pin $related $type $edge $side
}

# The first grid point of the arc's table, searched alone. The first point of a row is searched
# from the window without a neighbour, so its value is the one make characterise finds for the
# first point of a setup table's first row; the rest of the row is not searched, because only
# point 0 is tested.
proc search {names} {
    set jobs {}
    foreach name $names {
        lassign $name cell pin related type edge
        set context [dict get $::contexts $cell]
        set grid [whetau::header::table [dict get $context grids] [whetau::cells::full $cell] [list $pin $related $type $edge]]
        if {[lindex [dict get $grid index_1] 0] != $::slew || [lindex [dict get $grid index_2] 0] != $::slew} {
            error "$name: the first grid point is not at $::slew ns"
        }
        lappend jobs [dict create id $name deck [whetau::constraint::deck $cell $::corner $context [arc $name] \
            [lindex [dict get $grid index_1] 0] [list [lindex [dict get $grid index_2] 0]]] \
            figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
    }
    set out {}
    dict for {id result} [whetau::pool::run $jobs -jobs 4 -cache 1 -label search] {
        if {[dict get $result status] ne "ok"} {
            error "search $id failed: [dict get $result message]"
        }
        dict set out $id [dict get $result figures]
    }
    return $out
}

# probe runs of one arc at the given offsets
proc probe {name offsets} {
    set cell [lindex $name 0]
    set deck [whetau::constraint::deck $cell $::corner [dict get $::contexts $cell] [arc $name] \
        $::slew [lrepeat [llength $offsets] $::slew] $offsets]
    set result [dict get [whetau::pool::run [list [dict create id probe deck $deck \
        figures [whetau::constraint::figures [llength $offsets] 1] may_fail $whetau::constraint::may_fail]] \
        -jobs 1 -cache 1 -label probe] probe]
    if {[dict get $result status] ne "ok"} {
        error "probe of $name failed: [dict get $result message]"
    }
    return [dict get $result figures]
}

# A direct run with the cell held open: the related or data pin makes one edge at the first grid
# slew, and the output edge is timed from it at 50% of the supply.
proc direct {cell sources trig targ} {
    set context [dict get $::contexts $cell]
    set map [whetau::deck::base_map $cell $::corner $context]
    set ramp [expr {[whetau::deck::ramp $::slew [dict get $context header]] * 1e-9}]
    set start [whetau::literal [expr {2e-9 - $ramp / 2}]]
    set end [whetau::literal [expr {2e-9 + $ramp / 2}]]
    dict set map SOURCES [string map [list @START@ $start @END@ $end] $sources]
    dict set map OUT [string tolower [whetau::cells::get $cell output]]
    dict set map LOAD [whetau::literal [dict get $context load]]
    dict set map TMAX [whetau::literal $whetau::constraint::tmax]
    dict set map TEND 3e-9
    dict set map TRIG $trig
    dict set map TARG $targ
    set deck [whetau::deck::fill [whetau::read_file [file join $::cases direct.sp]] $map]
    set result [dict get [whetau::pool::run [list [dict create id direct deck $deck figures delay may_fail {}]] \
        -jobs 1 -cache 1 -label direct] direct]
    if {[dict get $result status] ne "ok"} {
        error "direct run of $cell failed: [dict get $result message]"
    }
    return [dict get $result figures delay]
}

set still {
    {dlxtp_1 D GATE hold_falling rise_constraint {}}
    {dlxtp_1 D GATE hold_falling fall_constraint {}}
    {dlclkp_2 GATE CLK setup_rising fall_constraint {}}
    {dlclkp_2 GATE CLK hold_rising rise_constraint {}}
    {edfxtp_1 DE CLK setup_rising fall_constraint {D 0}}
    {edfxtp_1 DE CLK setup_rising fall_constraint {D 1}}
    {edfxtp_1 DE CLK hold_rising rise_constraint {D 0}}
    {edfxtp_1 DE CLK hold_rising rise_constraint {D 1}}
}
set latch {dlxtp_1 D GATE setup_falling rise_constraint {}}
set gate {dlclkp_2 GATE CLK setup_rising rise_constraint {}}
set pulse {dlclkp_2 GATE CLK hold_rising fall_constraint {}}
set scan {{sdfxtp_1 SCE CLK setup_rising rise_constraint {D 0 SCD 1}} {sdfxtp_1 SCE CLK setup_rising rise_constraint {D 1 SCD 0}}}
set searched [search [concat $still [list $latch $gate $pulse] $scan]]

# STILL ARCS
# At the written value plus 1 ps the output moves by at most 10% of the swing and ends where it
# was, and at minus 1 ps it moves by more.
foreach name $still {
    test constraint-still-[join [lrange $name 0 4] -][string map {" " ""} [lindex $name 5]] \
        "[join $name { }]: disturbance below 10% of the swing 1 ps looser than the written value, above it 1 ps tighter" -body {
        set written [dict get $searched $name pushout_pass_0]
        set probed [probe $name [list [expr {$written + 1e-12}] [expr {$written - 1e-12}]]]
        list [expr {[dict get $probed probe_disturbance_0] <= $whetau::constraint::rail}] \
            [expr {int([dict get $probed probe_passfail_0])}] \
            [expr {[dict get $probed probe_disturbance_1] > $whetau::constraint::rail}]
    } -result {1 1 1}
}

# LATCH SETUP
# The search's reference, D to Q at the window's loose end, is within 2% of the latch's D to Q
# delay with GATE held high in a run of its own. At the written value plus 1 ps D to Q is within
# 1.1 times the reference, and at minus 1 ps it is not.
test constraint-latch-setup-direct {dlxtp_1 D setup: D to Q at the written value plus and minus 1 ps against a direct run with GATE held high} -body {
    set open [direct dlxtp_1 "vgate gate 0 [dict get [whetau::corner::get $corner] vdd]\nvd d 0 pwl(0 0 @START@ 0 @END@ [dict get [whetau::corner::get $corner] vdd])" \
        {v(d) val=0.9 rise=1} {v(q) val=0.9 rise=1}]
    set written [dict get $searched $latch pushout_pass_0]
    set reference [dict get $searched $latch tcqref_0]
    set probed [probe $latch [list [expr {$written + 1e-12}] [expr {$written - 1e-12}]]]
    set loose [dict get $probed probe_tcq_0]
    set tight [dict get $probed probe_tcq_1]
    list [expr {abs($reference / $open - 1) < 0.02}] \
        [expr {$loose > 0 && $loose <= $whetau::constraint::pushout * $reference}] \
        [expr {$tight < 0 || $tight > $whetau::constraint::pushout * $reference}]
} -result {1 1 1}

# CLOCK GATE SETUP
# The search's reference, CLK to GCLK at the window's loose end, is within 2% of CLK to GCLK with
# GATE held high in a run of its own, and the written value splits the pushout limit as above.
test constraint-clock-gate-setup-direct {dlclkp_2 GATE setup: CLK to GCLK at the written value plus and minus 1 ps against a direct run with GATE held high} -body {
    set vdd [dict get [whetau::corner::get $corner] vdd]
    set open [direct dlclkp_2 "vgate gate 0 $vdd\nvclk clk 0 pwl(0 0 @START@ 0 @END@ $vdd)" \
        {v(clk) val=0.9 rise=1} {v(gclk) val=0.9 rise=1}]
    set written [dict get $searched $gate pushout_pass_0]
    set reference [dict get $searched $gate tcqref_0]
    set probed [probe $gate [list [expr {$written + 1e-12}] [expr {$written - 1e-12}]]]
    set loose [dict get $probed probe_tcq_0]
    set tight [dict get $probed probe_tcq_1]
    list [expr {abs($reference / $open - 1) < 0.02}] \
        [expr {$loose > 0 && $loose <= $whetau::constraint::pushout * $reference}] \
        [expr {$tight < 0 || $tight > $whetau::constraint::pushout * $reference}] \
        [expr {int([dict get $probed probe_pushout_0])}]
} -result {1 1 1 1}

# CLOCK GATE PULSE
# GATE falling just after CLK may pull the enable latch part way down, so that GCLK dips and
# recovers. One ps looser than the written hold GCLK rises and stays within 10% of the rail to
# the end of the run, and one ps tighter it fails the pulse criterion.
test constraint-clock-gate-pulse {dlclkp_2 GATE hold fall: no dip 1 ps looser than the written value, a failed pulse 1 ps tighter} -body {
    set written [dict get $searched $pulse pushout_pass_0]
    set probed [probe $pulse [list [expr {$written + 1e-12}] [expr {$written - 1e-12}]]]
    list [expr {int([dict get $probed probe_dipped_0])}] [expr {int([dict get $probed probe_pushout_0])}] \
        [expr {int([dict get $probed probe_pushout_1])}]
} -result {0 1 0}

# SIDE-STATE CHOICE
# Both SCE side states are searched at one point and collected as make characterise does; the
# larger is written, and the two differ by more than the search tolerance, so the choice matters.
test constraint-scan-side-choice {SCE setup rise at one point: the larger of the two side states is written} -body {
    set jobs {}
    set results {}
    set index 0
    foreach name $scan {
        set id [list constraint sdfxtp_1 SCE CLK setup_rising rise_constraint side$index 0]
        lappend jobs [dict create id $id arc [arc $name] side $index row 0 index_1 [list $slew] index_2 [list $slew]]
        dict set results $id [dict create status ok figures [dict get $searched $name]]
        incr index
    }
    set table [dict get [whetau::constraint::collect sky130_fd_sc_hd__sdfxtp_1 $jobs $results] {SCE CLK setup_rising}]
    set values {}
    foreach name $scan {
        lappend values [dict get $searched $name pushout_pass_0]
    }
    set larger [expr {[lindex $values 0] > [lindex $values 1] ? 0 : 1}]
    list [expr {[dict get $table rise_constraint] == [lindex $values $larger]}] \
        [expr {[dict get $table rise_constraint_side] == $larger}] \
        [expr {abs([lindex $values 0] - [lindex $values 1]) > $whetau::constraint::tolerance}]
} -result {1 1 1}

cleanupTests
