source [file join [file dirname [info script]] common.tcl]

# The off-grid gate on the sample's report, and one of its direct searches against probe runs.
set corner tt_025C_1v80
set report [file join $::whetau_root build sample $corner whetau_$corner.report]
set sample {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dlclkp_2}

test offgrid-run-report {the report the off-grid figures are read from exists, so make sample ran} -body {
    file exists $report
} -result 1
set text [expr {[file exists $report] ? [whetau::read_file $report] : ""}]

# the worst point and every point of one table's off-grid line, as {error x y direct} in s and ns
proc offgrid_points {text cell key edge} {
    set prefix "off-grid table $cell [join $key { }] $edge worst "
    foreach line [split $text \n] {
        if {[string first $prefix $line] != 0} continue
        set points {}
        foreach {- error x y direct} [regexp -all -inline {([-+]?[0-9.]+) ps at \(([0-9.e+-]+), ([0-9.e+-]+)\) ns, direct ([-+]?[0-9.]+) ps} $line] {
            lappend points [list [expr {$error * 1e-12}] $x $y [expr {$direct * 1e-12}]]
        }
        if {[llength $points] < 2} {
            error "off-grid line of $cell [join $key { }] $edge does not parse: $line"
        }
        return $points
    }
    error "the report has no off-grid line of $cell [join $key { }] $edge"
}

# GATE
# Every constraint table of the sample holds 3 ps at the check's points: the interval midpoints
# along the main diagonal of the table and the two corners of the cross diagonal (make sample
# runs -offgrid main), which put a point inside every interval of both axes. A miss fails here,
# and the Liberty leaves the table out.
test offgrid-run-totals {the report checks the sample's 8 tables and lists no miss} -body {
    if {![regexp -line {^off-grid check: (\d+) tables, (\d+) points, bound ([0-9.]+) ps, (\d+) tables miss$} $text -> tables points bound misses]} {
        error "the report has no off-grid check line"
    }
    list $tables $bound $misses [regexp -line {^off-grid misses: none$} $text]
} -result {8 3.00 0 1}

test offgrid-run-points {the report says the sample's points lie along the main diagonal} -body {
    regexp -line -inline {^off-grid points: .*$} $text
} -result {{off-grid points: the interval midpoints along the main diagonal of each table and the two corners of the cross diagonal}}

# the index of a table from its report line, {index_1 index_2}
proc report_index {text cell key edge} {
    if {![regexp -line "^[join [list $cell {*}$key $edge] { }] index ns: (\[^|\]*) \\| (.*)\$" $text -> index_1 index_2]} {
        error "the report has no index line of $cell [join $key { }] $edge"
    }
    list $index_1 $index_2
}

foreach cell $sample {
    foreach entry [whetau::cells::get $cell constraints] {
        foreach type [dict get $entry types] {
            foreach edge {rise_constraint fall_constraint} {
                set key [list [dict get $entry pin] [dict get $entry related] $type]
                test offgrid-run-intervals-[string map {sky130_fd_sc_hd__ ""} $cell]-[dict get $entry pin]-$type-[lindex [split $edge _] 0] \
                        "$cell [join $key { }] $edge: a checked point lies inside every interval of both axes of the written grid" -body {
                    lassign [report_index $text $cell $key $edge] index_1 index_2
                    set points [offgrid_points $text $cell $key $edge]
                    set empty {}
                    foreach axis {1 2} index [list $index_1 $index_2] {
                        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
                            set inside 0
                            foreach point $points {
                                set at [lindex $point $axis]
                                if {$at > $low && $at < $high} {
                                    set inside 1
                                }
                            }
                            if {!$inside} {
                                lappend empty "index_$axis $low to $high"
                            }
                        }
                    }
                    set empty
                } -result {}
            }
        }
    }
}

foreach cell $sample {
    foreach entry [whetau::cells::get $cell constraints] {
        foreach type [dict get $entry types] {
            foreach edge {rise_constraint fall_constraint} {
                set key [list [dict get $entry pin] [dict get $entry related] $type]
                test offgrid-run-[string map {sky130_fd_sc_hd__ ""} $cell]-[dict get $entry pin]-$type-[lindex [split $edge _] 0] \
                        "$cell [join $key { }] $edge: bilinear lookup within 3 ps of the direct searches" -body {
                    set worst 0.0
                    foreach point [offgrid_points $text $cell $key $edge] {
                        set worst [expr {max($worst, abs([lindex $point 0]))}]
                    }
                    if {$worst > $whetau::offgrid::bound} {
                        error [format "off by %.2f ps" [expr {$worst * 1e12}]]
                    }
                    return ok
                } -result ok
            }
        }
    }
}

# PROBE OF ONE DIRECT SEARCH
# The point of the dfxtp_2 setup rise line whose two slews lie furthest apart is run at the
# reported slews with the data edge 1 ps looser and 1 ps tighter than the direct value: the
# pushout criterion must pass and then fail. The same offsets at the slews swapped, and at the
# constrained pin's slew doubled, must not bracket the value, so a swapped axis or a factor of 2
# in the slew would show.
set key {D CLK setup_rising}
set edge rise_constraint
set probes {}
if {![catch {offgrid_points $text sky130_fd_sc_hd__dfxtp_2 $key $edge} points]} {
    set apart [lindex $points 0]
    foreach point $points {
        if {abs([lindex $point 1] - [lindex $point 2]) > abs([lindex $apart 1] - [lindex $apart 2])} {
            set apart $point
        }
    }
    lassign $apart - x y direct
    set offsets [list [expr {$direct + 1e-12}] [expr {$direct - 1e-12}]]
    set context [whetau::characterise::default_context dfxtp_2 $corner]
    set arc [whetau::constraint::arc dfxtp_2 {*}$key $edge]
    set jobs {}
    foreach {name clock data} [list reported $x $y swapped $y $x doubled $x [expr {2 * $y}]] {
        lappend jobs [dict create id $name deck [whetau::constraint::deck dfxtp_2 $corner $context $arc $clock [list $data $data] $offsets] \
            figures [whetau::constraint::figures 2 1] may_fail $whetau::constraint::may_fail]
    }
    set probes [whetau::pool::run $jobs -jobs 3 -cache 1 -label offgrid-probe]
}

proc probe_outcome {probes name} {
    if {![dict exists $probes $name]} {
        error "no probe ran: the report gives no dfxtp_2 off-grid point"
    }
    set result [dict get $probes $name]
    if {[dict get $result status] ne "ok"} {
        error "probe failed: [dict get $result message]"
    }
    set figures [dict get $result figures]
    list [expr {int([dict get $figures probe_pushout_0])}] [expr {int([dict get $figures probe_pushout_1])}]
}

test offgrid-run-probe {dfxtp_2 D setup rise at the reported off-grid slews: passes 1 ps looser than the direct value, fails 1 ps tighter} -body {
    probe_outcome $probes reported
} -result {1 0}

test offgrid-run-probe-swapped {the same offsets with the two slews swapped do not bracket the value} -body {
    expr {[probe_outcome $probes swapped] ne {1 0}}
} -result 1

test offgrid-run-probe-doubled {the same offsets with the data slew doubled do not bracket the value} -body {
    expr {[probe_outcome $probes doubled] ne {1 0}}
} -result 1

cleanupTests
