# OFF-GRID CHECK
# Every written constraint table is checked against direct searches at off-grid slews: the
# midpoints of the first and last intervals of both axes, a fixed list of up to four points a
# table. A direct search is the table's own search (the same deck, the same 0.5 ps resolution),
# run at those slews under every side state, and the larger value over the side states is taken,
# as for the table. Its pushout (or disturbance) value is compared with bilinear lookup of the
# written table. The bound is the first use case's 3 ps; a table that misses is left out of the
# written Liberty and listed by name with its error.
namespace eval whetau::offgrid {
    variable bound 3e-12
}

# the midpoints of the first and last intervals of an index (one where they are the same)
proc whetau::offgrid::midpoints {index} {
    if {[llength $index] < 2} {
        whetau::fail "off-grid: an index needs two values for an interval, got '$index'"
    }
    set first [expr {([lindex $index 0] + [lindex $index 1]) / 2.0}]
    set last [expr {([lindex $index end-1] + [lindex $index end]) / 2.0}]
    if {[llength $index] == 2} {
        return [list $first]
    }
    return [list $first $last]
}

# One job a table, side state and related-pin midpoint, searching both constrained-pin
# midpoints. The jobs have the constraint jobs' shape, so whetau::constraint::collect reads them.
proc whetau::offgrid::jobs {cell corner context} {
    set jobs {}
    set grids [dict get $context grids]
    foreach entry [whetau::cells::get $cell constraints] {
        foreach type [dict get $entry types] {
            foreach edge {rise_constraint fall_constraint} {
                set key [list [dict get $entry pin] [dict get $entry related] $type $edge]
                set grid [whetau::header::table $grids $cell $key]
                set related [whetau::offgrid::midpoints [dict get $grid index_1]]
                set constrained [whetau::offgrid::midpoints [dict get $grid index_2]]
                set index 0
                foreach side [dict get $entry sides] {
                    set arc [whetau::constraint::arc $cell [dict get $entry pin] [dict get $entry related] $type $edge $side]
                    set row 0
                    foreach slew $related {
                        lappend jobs [dict create id [list offgrid $cell {*}$key side$index $row] \
                            figures [whetau::constraint::figures [llength $constrained]] \
                            may_fail $whetau::constraint::may_fail arc $arc side $index row $row \
                            index_1 $related index_2 $constrained \
                            deck [whetau::constraint::deck $cell $corner $context $arc $slew $constrained]]
                        incr row
                    }
                    incr index
                }
            }
        }
    }
    return $jobs
}

proc whetau::offgrid::collect {cell jobs results} {
    return [whetau::constraint::collect $cell $jobs $results]
}

# Bilinear lookup of a table (rows along index_1, columns along index_2) at x on index_1 and y
# on index_2, both inside the grid. A point outside or a table whose shape or values do not
# match its index fails, because lookup never extrapolates here.
proc whetau::offgrid::lookup {index_1 index_2 rows x y} {
    if {[llength $rows] != [llength $index_1]} {
        whetau::fail "lookup: the table has [llength $rows] rows for [llength $index_1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            whetau::fail "lookup: a row has [llength $row] values for [llength $index_2] index_2 values"
        }
        foreach value $row {
            if {![whetau::is_number $value]} {
                whetau::fail "lookup: table value '$value' is not a number"
            }
        }
    }
    set where {}
    foreach axis [list $index_1 $index_2] at [list $x $y] name {index_1 index_2} {
        if {![whetau::is_number $at]} {
            whetau::fail "lookup: $name point '$at' is not a number"
        }
        if {$at < [lindex $axis 0] || $at > [lindex $axis end]} {
            whetau::fail "lookup: $name point $at lies outside [lindex $axis 0] to [lindex $axis end]"
        }
        set i 0
        while {$i < [llength $axis] - 2 && $at > [lindex $axis [expr {$i + 1}]]} {
            incr i
        }
        set low [lindex $axis $i]
        set high [lindex $axis [expr {$i + 1}]]
        lappend where $i [expr {double($at - $low) / ($high - $low)}]
    }
    lassign $where i u j v
    set q11 [lindex $rows $i $j]
    set q12 [lindex $rows $i [expr {$j + 1}]]
    set q21 [lindex $rows [expr {$i + 1}] $j]
    set q22 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $q11 + (1 - $u) * $v * $q12 + $u * (1 - $v) * $q21 + $u * $v * $q22}]
}

# Arc class of a table: the cell kind (flop data, reset flop data, scan, enable, latch, clock
# gate), setup or hold, and the constraint edge.
proc whetau::offgrid::arc_class {cell pin type edge} {
    if {![regexp {^(setup|hold)_(rising|falling)$} $type -> check]} {
        whetau::fail "off-grid: timing type '$type' is not a setup or hold type"
    }
    switch -- [whetau::cells::kind $cell] {
        latch { set kind latch }
        statetable { set kind "clock gate" }
        ff {
            set attributes [whetau::cells::get $cell pins $pin]
            set role [expr {[dict exists $attributes nextstate_type] ? [dict get $attributes nextstate_type] : ""}]
            if {$role in {scan_in scan_enable}} {
                set kind scan
            } elseif {$pin eq "D"} {
                set kind [expr {[dict exists [lrange [whetau::cells::get $cell group] 2 end] clear] ? "reset flop data" : "flop data"}]
            } else {
                set kind enable
            }
        }
    }
    return "$kind $check [string map {_constraint ""} $edge]"
}

# The check of one cell: for each table of the direct searches, the written table's lookup at
# each point against the direct value. written and direct are collected constraint tables
# (key -> edge -> rows, index_1, index_2, and per-edge index where the edges differ). Returns
# key -> edge -> {points {{x y direct lookup error} ...} worst {x y direct lookup error}}, the
# worst being the largest |error|, the first of equal ones.
proc whetau::offgrid::check {cell written direct} {
    set out {}
    dict for {key table} $direct {
        foreach edge {rise_constraint fall_constraint} {
            if {![dict exists $table $edge]} continue
            if {![dict exists $written $key $edge]} {
                whetau::fail "off-grid: $cell [join $key { }] $edge has direct searches but no written table"
            }
            lassign [whetau::liberty::edge_index [dict get $written $key] $edge] index_1 index_2
            lassign [whetau::liberty::edge_index $table $edge] xs ys
            set rows [dict get $table $edge]
            if {[llength $rows] != [llength $xs]} {
                whetau::fail "off-grid: $cell [join $key { }] $edge has [llength $rows] rows of direct searches for [llength $xs] points"
            }
            set points {}
            set worst {}
            foreach x $xs row $rows {
                if {[llength $row] != [llength $ys]} {
                    whetau::fail "off-grid: $cell [join $key { }] $edge: a row of direct searches has [llength $row] values for [llength $ys] points"
                }
                foreach y $ys value $row {
                    if {![whetau::is_number $value]} {
                        whetau::fail "off-grid: $cell [join $key { }] $edge: direct search result '$value' at ($x, $y) is not a number"
                    }
                    if {[catch {whetau::offgrid::lookup $index_1 $index_2 [dict get $written $key $edge] $x $y} found]} {
                        whetau::fail "off-grid: $cell [join $key { }] $edge: $found"
                    }
                    set point [list $x $y $value $found [expr {$found - $value}]]
                    lappend points $point
                    if {![llength $worst] || abs([lindex $point 4]) > abs([lindex $worst 4])} {
                        set worst $point
                    }
                }
            }
            dict set out $key $edge [dict create points $points worst $worst]
        }
    }
    dict for {key table} $written {
        foreach edge {rise_constraint fall_constraint} {
            if {[dict exists $table $edge] && ![dict exists $direct $key $edge]} {
                whetau::fail "off-grid: $cell [join $key { }] $edge is written but has no direct searches"
            }
        }
    }
    return $out
}

# tables whose worst |error| passes the bound, as {key edge worst} items
proc whetau::offgrid::misses {checked} {
    variable bound
    set out {}
    dict for {key edges} $checked {
        dict for {edge figures} $edges {
            set worst [dict get $figures worst]
            if {abs([lindex $worst 4]) > $bound} {
                lappend out [list $key $edge $worst]
            }
        }
    }
    return $out
}

# The worst point per arc class over cells: class -> {cell key edge worst}.
proc whetau::offgrid::by_class {checks} {
    set out {}
    dict for {cell checked} $checks {
        dict for {key edges} $checked {
            dict for {edge figures} $edges {
                set class [whetau::offgrid::arc_class $cell [lindex $key 0] [lindex $key 2] $edge]
                set worst [dict get $figures worst]
                if {![dict exists $out $class] || abs([lindex $worst 4]) > abs([lindex [dict get $out $class] 3 4])} {
                    dict set out $class [list $cell $key $edge $worst]
                }
            }
        }
    }
    return $out
}

# one point as text: error, slews and the two values, in ps and ns
proc whetau::offgrid::point_text {point} {
    lassign $point x y direct found error
    return [format "%+.2f ps at (%.6g, %.6g) ns, direct %.2f ps, lookup %.2f ps" [expr {$error * 1e12}] $x $y \
        [expr {$direct * 1e12}] [expr {$found * 1e12}]]
}
