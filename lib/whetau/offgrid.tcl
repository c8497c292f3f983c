# OFF-GRID CHECK
# Every written constraint table is checked against direct searches at off-grid slews: the
# midpoints of intervals of both axes, paired along the table's two diagonals, so that every
# interval of index_1 and every interval of index_2 holds a point (whetau::offgrid::points). A
# direct search is the table's own search (the same deck, the same 0.5 ps resolution), run at
# those slews under every side state and storing vector, and the larger value over them is taken,
# as for the table. Its pushout (or disturbance) value is compared with bilinear lookup of the
# written table. The bound is the first use case's 3 ps; a table that misses is left out of the
# written Liberty and listed by name with its error.
namespace eval whetau::offgrid {
    variable bound 3e-12
    variable diagonals {both main}
    variable margin 10e-12      ;# first bracket of a direct search, either side of lookup
}

# the midpoint of each interval of an index
proc whetau::offgrid::interval_midpoints {index} {
    if {[catch {llength $index} count] || $count < 2} {
        whetau::fail "off-grid: an index needs two values for an interval, got '$index'"
    }
    set out {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {![whetau::is_number $low] || ![whetau::is_number $high] || $high <= $low} {
            whetau::fail "off-grid: index values must be numbers that rise, got '$index'"
        }
        lappend out [expr {($low + $high) / 2.0}]
    }
    return $out
}

# The intervals the check pairs, as {i j} items (interval i of index_1, j of index_2), for p
# intervals of index_1 and q of index_2. With K the larger of p and q, step k (0 to K - 1) of the
# main diagonal pairs interval floor(k p / K) with interval floor(k q / K), and the cross diagonal
# pairs the same interval of index_1 with interval q - 1 - floor(k q / K). Along either diagonal
# the interval of each axis starts at the first, ends at the last and moves by at most one a step,
# so each diagonal alone passes through every interval of both axes. Both together hold the four
# corner pairs (first and last intervals of both axes). "main" is the main diagonal with the two
# corner pairs that only the cross diagonal holds, so it keeps those four corners too.
proc whetau::offgrid::pairs {p q {mode both}} {
    variable diagonals
    if {![string is integer -strict $p] || ![string is integer -strict $q] || $p < 1 || $q < 1} {
        whetau::fail "off-grid: the interval counts must be whole numbers of at least 1, got '$p' and '$q'"
    }
    if {$mode ni $diagonals} {
        whetau::fail "off-grid: the diagonals must be one of [join $diagonals {, }], got '$mode'"
    }
    set most [expr {max($p, $q)}]
    set out {}
    for {set k 0} {$k < $most} {incr k} {
        set i [expr {$k * $p / $most}]
        set j [expr {$k * $q / $most}]
        lappend out [list $i $j]
        if {$mode eq "both"} {
            lappend out [list $i [expr {$q - 1 - $j}]]
        }
    }
    if {$mode eq "main"} {
        lappend out [list 0 [expr {$q - 1}]] [list [expr {$p - 1}] 0]
    }
    return [lsort -unique -command whetau::offgrid::compare_pairs $out]
}

proc whetau::offgrid::compare_pairs {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# The check's points of a table on index_1 and index_2, as {x y} items in ns, by index_1 and
# then index_2.
proc whetau::offgrid::points {index_1 index_2 {diagonals both}} {
    set mid_1 [whetau::offgrid::interval_midpoints $index_1]
    set mid_2 [whetau::offgrid::interval_midpoints $index_2]
    return [lmap pair [whetau::offgrid::pairs [llength $mid_1] [llength $mid_2] $diagonals] {
        lassign $pair i j
        list [lindex $mid_1 $i] [lindex $mid_2 $j]
    }]
}

# The points grouped by index_1 value: {x {y ...} ...}, in the order of points.
proc whetau::offgrid::rows {points} {
    set out {}
    foreach point $points {
        lassign $point x y
        dict lappend out $x $y
    }
    return $out
}

# One job a table, side state, storing vector and index_1 value of its points, searching that
# row's index_2 values with the constraint jobs' deck. A job waits for the two rows of the same
# side state's and vector's table around its index_1 value and starts each search from a bracket
# about bilinear lookup of that table: the first point 10 ps either side of it (margin), the later
# points by the deck's warm-bracket rule with lookup's steps as the partner row's. Both ends of a
# bracket are run, and one that does not hold falls back to the whole window, so the value found
# is the search's own, to its 0.5 ps resolution, and the fallbacks are counted. Only the pushout
# (or disturbance) value is compared, so a direct search ends when that boundary closes, without
# the pass-fail search that follows it in a table's search and never moves it.
proc whetau::offgrid::jobs {cell corner context {diagonals both}} {
    set jobs {}
    set grids [dict get $context grids]
    dict for {key entry} [whetau::cells::constraint_tables $cell] {
        lassign $key - - type edge
        set grid [whetau::header::table $grids $cell $key]
        set index_1 [dict get $grid index_1]
        set index_2 [dict get $grid index_2]
        set rows [whetau::offgrid::rows [whetau::offgrid::points $index_1 $index_2 $diagonals]]
        foreach variant [whetau::constraint::variants $cell $entry $type $edge] {
            dict with variant {}
            set row 0
            dict for {slew constrained} $rows {
                set i [lindex [whetau::offgrid::interval $index_1 $slew] 0]
                set after [list [list constraint $cell {*}$key $name $i] \
                    [list constraint $cell {*}$key $name [expr {$i + 1}]]]
                lappend jobs [dict create id [list offgrid $cell {*}$key $name $row] \
                    figures [whetau::constraint::figures [llength $constrained]] \
                    may_fail $whetau::constraint::may_fail arc $arc side $side store $store row $row \
                    index_1 [list $slew] index_2 $constrained after $after \
                    build [list whetau::offgrid::next_deck $cell $corner $context $arc $slew $constrained \
                        [lrange $index_1 $i [expr {$i + 1}]] $index_2 $after]]
                incr row
            }
        }
    }
    return $jobs
}

# the interval of an index that holds value, and the weight of its upper end: {i u}
proc whetau::offgrid::interval {index value} {
    set last [expr {[llength $index] - 2}]
    set i 0
    while {$i < $last && $value > [lindex $index [expr {$i + 1}]]} {
        incr i
    }
    set low [lindex $index $i]
    return [list $i [expr {double($value - $low) / ([lindex $index [expr {$i + 1}]] - $low)}]]
}

# The deck of a direct search from the finished rows of the side state's and vector's table that
# lie either side of its index_1 value (pair: the two index_1 values, ids: the two rows).
proc whetau::offgrid::next_deck {cell corner context arc slew slews pair index_2 ids done} {
    variable margin
    set rows [lmap id $ids {lindex [whetau::constraint::row_values $id $done [llength $index_2]] 0}]
    set predicted [lmap y $slews {whetau::offgrid::lookup $pair $index_2 $rows $slew $y}]
    set partner [dict create values $predicted offset 0.0 margin $margin]
    return [whetau::constraint::deck $cell $corner $context $arc $slew $slews {} {} $partner 1]
}

# The direct searches of a cell: {PIN RELATED TYPE} -> edge -> {{x y value} ...}, each value the
# larger over the side states and storing vectors, in the order of the jobs. A point that lacks
# one fails.
proc whetau::offgrid::collect {cell jobs results} {
    set values {}
    set sides {}
    foreach job $jobs {
        set id [dict get $job id]
        set figures [whetau::pool::figures_of $results $job "$cell off-grid"]
        set arc [dict get $job arc]
        set key [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
        set edge [dict get $arc edge]
        set x [lindex [dict get $job index_1] 0]
        dict set sides $key $edge [list [dict get $job side] [expr {[dict exists $job store] ? [dict get $job store] : 0}]] 1
        set i 0
        foreach y [dict get $job index_2] {
            set value [lindex [whetau::constraint::point $id $figures $i] 0]
            set at [list $x $y]
            if {![dict exists $values $key $edge $at]} {
                dict set values $key $edge $at [list $value 1]
            } else {
                lassign [dict get $values $key $edge $at] best count
                dict set values $key $edge $at [list [expr {$value > $best ? $value : $best}] [incr count]]
            }
            incr i
        }
    }
    set out {}
    dict for {key edges} $values {
        dict for {edge points} $edges {
            set count [dict size [dict get $sides $key $edge]]
            set list {}
            dict for {at found} $points {
                lassign $found value seen
                if {$seen != $count} {
                    whetau::fail "off-grid: $cell [join $key { }] $edge at ([join $at {, }]) ns has $seen of $count side states and storing vectors"
                }
                lappend list [list {*}$at $value]
            }
            dict set out $key $edge $list
        }
    }
    return $out
}

# transients and brackets that fell back to the whole window, over a cell's direct searches
proc whetau::offgrid::effort {cell jobs results} {
    set steps 0
    set fallbacks 0
    foreach job $jobs {
        set figures [whetau::pool::figures_of $results $job "$cell off-grid"]
        for {set i 0} {$i < [llength [dict get $job index_2]]} {incr i} {
            lassign [whetau::constraint::point [dict get $job id] $figures $i] - - count back
            incr steps [expr {int($count)}]
            incr fallbacks [expr {int($back)}]
        }
    }
    return [list $steps $fallbacks]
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
# each point against the direct value. written holds collected constraint tables (key -> edge ->
# rows, index_1, index_2, and per-edge index where the edges differ) and direct the collected
# direct searches (key -> edge -> {{x y value} ...}). Returns key -> edge -> {points {{x y direct
# lookup error} ...} worst {x y direct lookup error}}, the worst being the largest |error|, the
# first of equal ones.
proc whetau::offgrid::check {cell written direct} {
    set out {}
    dict for {key edges} $direct {
        dict for {edge found} $edges {
            set name "$cell [join $key { }] $edge"
            if {$edge ni {rise_constraint fall_constraint}} {
                whetau::fail "off-grid: $name: '$edge' is not a constraint edge"
            }
            if {![dict exists $written $key $edge]} {
                whetau::fail "off-grid: $name has direct searches but no written table"
            }
            if {![llength $found]} {
                whetau::fail "off-grid: $name has no direct search"
            }
            lassign [whetau::liberty::edge_index [dict get $written $key] $edge] index_1 index_2
            set points {}
            set worst {}
            foreach item $found {
                if {[catch {llength $item} count] || $count != 3} {
                    whetau::fail "off-grid: $name: a direct search must be {x y value}, got '$item'"
                }
                lassign $item x y value
                if {![whetau::is_number $value]} {
                    whetau::fail "off-grid: $name: direct search result '$value' at ($x, $y) is not a number"
                }
                if {[catch {whetau::offgrid::lookup $index_1 $index_2 [dict get $written $key $edge] $x $y} lookup]} {
                    whetau::fail "off-grid: $name: $lookup"
                }
                set point [list $x $y $value $lookup [expr {$lookup - $value}]]
                lappend points $point
                if {![llength $worst] || abs([lindex $point 4]) > abs([lindex $worst 4])} {
                    set worst $point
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
