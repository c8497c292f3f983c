source [file join [file dirname [info script]] common.tcl]

# Searches and direct runs of dfxtp_2 at tt_025C_1v80, CLK and D slews 0.01 ns, on the extracted
# netlist with the default options, as make characterise runs them.
set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80
set context [whetau::characterise::default_context $cell $corner]
set arcs {}
foreach type {setup_rising hold_rising} {
    foreach edge {rise_constraint fall_constraint} {
        lappend arcs [dict create pin D related CLK type $type edge $edge]
    }
}

proc search_jobs {arcs cache} {
    set jobs {}
    foreach arc $arcs {
        lappend jobs [dict create id [dict get $arc type]/[dict get $arc edge] \
            deck [whetau::constraint::deck $::cell $::corner $::context $arc 0.01 {0.01}] \
            figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
    }
    return [whetau::pool::run $jobs -jobs 4 -cache $cache -keep all -label search]
}

proc probe {arc offsets} {
    set slews [lrepeat [llength $offsets] 0.01]
    set deck [whetau::constraint::deck $::cell $::corner $::context $arc 0.01 $slews $offsets]
    set results [whetau::pool::run [list [dict create id probe deck $deck \
        figures [whetau::constraint::figures [llength $offsets] 1] may_fail $whetau::constraint::may_fail]] \
        -jobs 1 -cache 1 -label probe]
    set result [dict get $results probe]
    if {[dict get $result status] ne "ok"} {
        error "probe failed: [dict get $result message]"
    }
    return [dict get $result figures]
}

set searches [search_jobs $arcs 1]

# SEARCH BRACKET
test constraint-bracket-direct-runs {the final brackets are at most 0.5 ps and their ends differ in direct runs} -body {
    set arc [lindex $arcs 1]
    set figures [dict get $searches setup_rising/fall_constraint figures]
    set ends [list [dict get $figures pushout_pass_0] [dict get $figures pushout_fail_0] \
        [dict get $figures passfail_pass_0] [dict get $figures passfail_fail_0]]
    set widths [list [expr {[lindex $ends 0] - [lindex $ends 1]}] [expr {[lindex $ends 2] - [lindex $ends 3]}]]
    set probed [probe $arc $ends]
    set out {}
    foreach width $widths {
        lappend out [expr {$width > 0 && $width <= $whetau::constraint::tolerance}]
    }
    lappend out [expr {int([dict get $probed probe_pushout_0])}] [expr {int([dict get $probed probe_pushout_1])}]
    lappend out [expr {int([dict get $probed probe_passfail_2])}] [expr {int([dict get $probed probe_passfail_3])}]
} -result {1 1 1 0 1 0}

# PUSHOUT SIDES
# At the written value plus 1 ps clock-to-Q must stay within 1.1 times its loose value, and at
# minus 1 ps it must not, on each of the four tables. A swapped edge or sense moves the written
# value far from this boundary.
foreach arc $arcs {
    set name [dict get $arc type]/[dict get $arc edge]
    test constraint-pushout-sides-$name "pushout ratio on either side of 1.1 at the written $name value plus and minus 1 ps" -body {
        set written [dict get $searches $name figures pushout_pass_0]
        set probed [probe $arc [list [expr {$written + 1e-12}] [expr {$written - 1e-12}]]]
        set loose [expr {[dict get $probed probe_tcq_0] / [dict get $probed tcqref_0]}]
        set tight [expr {[dict get $probed probe_tcq_1] / [dict get $probed tcqref_1]}]
        set tight_fails [expr {[dict get $probed probe_tcq_1] < 0 || $tight > $whetau::constraint::pushout}]
        list [expr {$loose <= $whetau::constraint::pushout}] $tight_fails [expr {int([dict get $probed probe_pushout_0])}]
    } -result {1 1 1}
}

# FAILED MEASURE AT THE TIGHT END
test constraint-tight-end-measure-fails {a search whose tight end fails its measure still completes} -body {
    set fresh [search_jobs [lrange $arcs 1 1] 0]
    set result [dict get $fresh setup_rising/fall_constraint]
    set log [whetau::read_file [dict get $result log]]
    list [dict get $result status] [regexp {Error: measure\s+m_tcq} $log] [dict get $result figures converged_0]
} -result {ok 1 1}

test constraint-wrong-net {a deck that measures a net the cell does not have fails its job} -body {
    set deck [string map {{targ v(q) val=$&vhalf rise=1} {targ v(qq) val=$&vhalf rise=1}} \
        [whetau::constraint::deck $cell $corner $context [lindex $arcs 0] 0.01 {0.01}]]
    set results [whetau::pool::run [list [dict create id wrong deck $deck figures [whetau::constraint::figures 1] \
        may_fail $whetau::constraint::may_fail]] -jobs 1 -cache 0 -label wrong]
    dict get $results wrong status
} -result failed

# VALUES BEFORE THE SEARCH REWORK
# Rows of each table are searched again, from the row before as make characterise starts them,
# and every point must lie within the search tolerance of the committed value.
proc committed {} {
    set rows {}
    foreach line [split [whetau::read_file [file join $::whetau_root tests cases constraint dfxtp_2_tt_025C_1v80.txt]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 9} {
            error "committed values: line '$line' has [llength $line] fields, not 9"
        }
        lassign $line type edge row
        set pushout {}
        set passfail {}
        foreach {po pf} [lrange $line 3 end] {
            lappend pushout $po
            lappend passfail $pf
        }
        dict set rows [list $type $edge $row] [list $pushout $passfail]
    }
    return $rows
}

set committed [committed]
set slews {0.01 0.5 1.5}
set checked {{setup_rising rise_constraint 0} {setup_rising fall_constraint 2} {hold_rising rise_constraint 1} {hold_rising fall_constraint 2}}
set wrong 5e-10
set jobs {}
foreach entry $checked {
    lassign $entry type edge row
    set arc [dict create pin D related CLK type $type edge $edge]
    set up {}
    if {$row > 0} {
        set up [list [lindex $slews [expr {$row - 1}]] {*}[dict get $committed [list $type $edge [expr {$row - 1}]]]]
    }
    lappend jobs [dict create id $entry deck [whetau::constraint::deck $cell $corner $context $arc [lindex $slews $row] $slews {} $up] \
        figures [whetau::constraint::figures 3] may_fail $whetau::constraint::may_fail]
}
# one point whose row before is 500 ps off on either side
set fallback_arc {pin D related CLK type setup_rising edge fall_constraint}
set fallback_value [lindex [dict get $committed {setup_rising fall_constraint 1}] 0 0]
set fallback_gap [expr {$fallback_value - [lindex [dict get $committed {setup_rising fall_constraint 1}] 1 0]}]
foreach sign {1 -1} {
    lappend jobs [dict create id fallback$sign deck [whetau::constraint::deck $cell $corner $context $fallback_arc 0.5 {0.01} {} \
        [list 0.01 [list [expr {$fallback_value + $sign * $wrong}]] [list [expr {$fallback_value + $sign * $wrong - $fallback_gap}]]]] \
        figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
}
set reruns [whetau::pool::run $jobs -jobs 6 -cache 1 -label committed]

foreach entry $checked {
    test constraint-committed-[join $entry -] "[join $entry { }]: pushout and pass-fail within 0.5 ps of the committed values" -body {
        set result [dict get $reruns $entry]
        if {[dict get $result status] ne "ok"} {
            error "job failed: [dict get $result message]"
        }
        lassign [dict get $committed $entry] pushout passfail
        set out {}
        for {set i 0} {$i < 3} {incr i} {
            lassign [whetau::constraint::point $entry [dict get $result figures] $i] po pf
            foreach new [list $po $pf] old [list [lindex $pushout $i] [lindex $passfail $i]] {
                if {abs($new - $old) > $whetau::constraint::tolerance} {
                    lappend out [format "point %d: %.3f ps against %.3f ps" $i [expr {$new * 1e12}] [expr {$old * 1e12}]]
                }
            }
        }
        set out
    } -result {}
}

foreach sign {1 -1} {
    test constraint-warm-fallback$sign "a row before that is 500 ps [expr {$sign > 0 ? {too loose} : {too tight}}] falls back to the window and finds the committed value" -body {
        set result [dict get $reruns fallback$sign]
        if {[dict get $result status] ne "ok"} {
            error "job failed: [dict get $result message]"
        }
        set figures [dict get $result figures]
        lassign [whetau::constraint::point fallback$sign $figures 0] po
        list [expr {int([dict get $figures fallbacks_0])}] [expr {abs($po - $fallback_value) <= $whetau::constraint::tolerance}]
    } -result {1 1}
}

cleanupTests
