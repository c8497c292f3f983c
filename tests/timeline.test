source [file join [file dirname [info script]] common.tcl]

# The value written at the first grid point (both slews 0.01 ns) of each kind of arc, read from
# the sample's report, is probed 1 ps either side in direct runs that differ from the search's own
# in one way each: the arc's first edge 0.5 ns later, as the window's earliest data edge used to
# place it, or a tail twice as long. In every run the criterion must pass on the loose side and
# fail on the tight side, so neither the placement nor the tail moves the written value.
set corner tt_025C_1v80
set report [file join $::whetau_root build sample $corner whetau_$corner.report]
set arcs {
    change {dfxtp_2 D CLK setup_rising rise_constraint}
    still {dlclkp_2 GATE CLK setup_rising fall_constraint}
    gate {dlclkp_2 GATE CLK setup_rising rise_constraint}
    pulse {dlclkp_2 GATE CLK hold_rising fall_constraint}
    latch {dlxtp_1 D GATE setup_falling rise_constraint}
    latch-still {dlxtp_1 D GATE hold_falling rise_constraint}
}

# The sample has no latch, so the latch arcs are searched here at the same point, from the
# window, and their probes bracket the searched value instead.
set searched {latch latch-still}

set variants [dict create search {} later [list lead $whetau::constraint::window] \
    longer [list settle [expr {2 * $whetau::constraint::settle}]]]

# first value of an arc's written table in the report, in seconds
proc written {text name} {
    lassign $name cell pin related type edge
    set prefix "[whetau::cells::full $cell] $pin $related $type $edge"
    foreach line [split $text \n] {
        if {[regexp "^[string map {. \\.} $prefix] (pushout|disturbance): (\\S+)" $line -> criterion value]} {
            if {![whetau::is_number $value]} {
                error "report line '$line' has no number first"
            }
            return [expr {$value * 1e-12}]
        }
    }
    error "report has no written table of $prefix"
}

# first-point value of each arc searched alone, in seconds, or why there is none
proc first_point {names} {
    set jobs {}
    foreach name $names {
        lassign $name cell pin related type edge
        set context [whetau::characterise::default_context $cell $::corner]
        set arc [whetau::constraint::arc $cell $pin $related $type $edge]
        lappend jobs [dict create id $name deck [whetau::constraint::deck $cell $::corner $context $arc 0.01 {0.01}] \
            figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
    }
    set out {}
    dict for {name result} [whetau::pool::run $jobs -jobs 2 -cache 1 -label timeline-search] {
        if {[dict get $result status] ne "ok"} {
            dict set out $name "search failed: [dict get $result message]"
        } elseif {[catch {lindex [whetau::constraint::point $name [dict get $result figures] 0] 0} value]} {
            dict set out $name "search failed: $value"
        } else {
            dict set out $name $value
        }
    }
    return $out
}

proc probe {name changes offsets} {
    lassign $name cell pin related type edge
    set context [dict merge [whetau::characterise::default_context $cell $::corner] $changes]
    set arc [whetau::constraint::arc $cell $pin $related $type $edge]
    set deck [whetau::constraint::deck $cell $::corner $context $arc 0.01 [lrepeat [llength $offsets] 0.01] $offsets]
    return [dict create id [list $name $changes] deck $deck figures [whetau::constraint::figures [llength $offsets] 1] \
        may_fail $whetau::constraint::may_fail]
}

test timeline-report-missing {the report the values are read from exists, so make sample ran} -body {
    file exists $report
} -result 1

set text [expr {[file exists $report] ? [whetau::read_file $report] : ""}]
set found [first_point [lmap kind $searched {dict get $arcs $kind}]]
set jobs {}
set values {}
dict for {kind name} $arcs {
    if {$kind in $searched} {
        set value [dict get $found $name]
        if {![whetau::is_number $value]} {
            dict set values $kind $value
            continue
        }
    } elseif {[catch {written $text $name} value]} {
        dict set values $kind $value
        continue
    }
    dict set values $kind $value
    dict for {variant changes} $variants {
        lappend jobs [probe $name $changes [list [expr {$value + 1e-12}] [expr {$value - 1e-12}]]]
    }
}
set results [whetau::pool::run $jobs -jobs 4 -cache 1 -label timeline]

dict for {kind name} $arcs {
    dict for {variant changes} $variants {
        set source [expr {$kind in $searched ? "searched" : "written"}]
        test timeline-$kind-$variant "[join $name { }]: the criterion passes 1 ps looser than the $source value and fails 1 ps tighter, $variant" -body {
            set value [dict get $values $kind]
            if {![whetau::is_number $value]} {
                error $value
            }
            set result [dict get $results [list $name $changes]]
            if {[dict get $result status] ne "ok"} {
                error "probe failed: [dict get $result message]"
            }
            set figures [dict get $result figures]
            list [expr {int([dict get $figures probe_pushout_0])}] [expr {int([dict get $figures probe_pushout_1])}]
        } -result {1 0}
    }
}

# SETTLING OF THE STORED STATE
# The same point searched to 0.05 ps with the arc at the cell's own time after the storing phase
# and 3 ns later. The dfxtp_2 hold fall at a D slew of 1.5 ns moves by 1.36 ps, through a slow
# settling of the master loop after the storing phase, and is listed in tests/misses.
set settled {
    {dfxtp_2 D CLK hold_rising rise_constraint 0.01 0.01}
    {dfxtp_2 D CLK hold_rising fall_constraint 0.01 1.5}
}
set jobs {}
foreach point $settled {
    lassign $point cell pin related type edge clock data
    set arc [whetau::constraint::arc $cell $pin $related $type $edge]
    foreach lead {0 3e-9} {
        set context [dict merge [whetau::characterise::default_context $cell $corner] [list lead $lead tolerance 0.05e-12]]
        lappend jobs [dict create id [list $point $lead] deck [whetau::constraint::deck $cell $corner $context $arc $clock [list $data]] \
            figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
    }
}
set settling [whetau::pool::run $jobs -jobs 4 -cache 1 -label settling]

foreach point $settled {
    lassign $point cell pin related type edge clock data
    test timeline-settled-$cell-[lindex [split $type _] 0]-[lindex [split $edge _] 0]-$data "[join [lrange $point 0 4] { }] at CLK slew $clock ns and D slew $data ns: within 0.5 ps of a search with the arc 3 ns later" -body {
        set values {}
        foreach lead {0 3e-9} {
            set result [dict get $settling [list $point $lead]]
            if {[dict get $result status] ne "ok"} {
                error "search failed: [dict get $result message]"
            }
            lappend values [lindex [whetau::constraint::point [list $point $lead] [dict get $result figures] 0] 0]
        }
        set shift [expr {abs([lindex $values 0] - [lindex $values 1])}]
        if {$shift > 0.5e-12} {
            error [format "moved by %.2f ps" [expr {$shift * 1e12}]]
        }
        return ok
    } -result ok
}

# DECK TIMES
# The first edge of the arc starts at the same time at the loose and the tight end of the
# window, whichever pin moves first.
test timeline-first-edge {the stored level is read at the same time for offsets 0.3 ns apart on either side of the clock} -body {
    set context [whetau::characterise::default_context dfxtp_2 $corner]
    set arc [whetau::constraint::arc dfxtp_2 D CLK setup_rising rise_constraint]
    set deck [whetau::constraint::deck dfxtp_2 $corner $context $arc 0.5 {0.5 0.5} {1.5e-10 -1.5e-10}]
    set deck [string map [list {    meas tran m_qpre} "    echo tpre_\$&k = \$&tpre\n    meas tran m_qpre"] $deck]
    set result [dict get [whetau::pool::run [list [dict create id first deck $deck figures {tpre_0 tpre_1} \
        may_fail $whetau::constraint::may_fail]] -jobs 1 -cache 0 -label first] first]
    if {[dict get $result status] ne "ok"} {
        error "run failed: [dict get $result message]"
    }
    set figures [dict get $result figures]
    format %.3e [expr {[dict get $figures tpre_0] - [dict get $figures tpre_1]}]
} -result 0.000e+00

cleanupTests
