source [file join [file dirname [info script]] common.tcl]

# TABLES
# index_1 and index_2 span the same range with different inner values and the rows are not a
# plane, so an answer read with the axes swapped comes out different.
set index_1 {1 2 4}
set index_2 {1 3 4}
set rows {
    {10 14 16}
    {12 20 23}
    {18 25 40}
}
set zeros {{0 0 0} {0 0 0} {0 0 0}}
set key {D CLK setup_rising}

# Round to the fs first, so that float noise around zero reads 0.000, not -0.000.
proc ps {value} {
    format %.3f [expr {round($value * 1e15) / 1e3}]
}

proc seconds {rows} {
    lmap row $rows {lmap value $row {expr {$value * 1e-12}}}
}

proc lookup {x y} {
    format %.4f [whetau::offgrid::lookup $::index_1 $::index_2 $::rows $x $y]
}

# one table each of written and direct, keyed as whetau::constraint::collect and
# whetau::offgrid::collect key them
proc written {fields} {
    dict create $::key [dict merge [dict create index_1 $::index_1 index_2 $::index_2] $fields]
}

proc direct {edge points args} {
    dict create $::key [dict create $edge $points {*}$args]
}

proc check {written direct} {
    whetau::offgrid::check sky130_fd_sc_hd__dfxtp_2 $written $direct
}

# the check's points of the table above, {x y} items
set check_points [whetau::offgrid::points $index_1 $index_2]

# direct values (s) at the check's points, in their order
proc at_points {values} {
    lmap point $::check_points value $values {list {*}$point $value}
}

# the worst point against a zero table, in ps where it is a time
proc worst_against_zero {values} {
    set checked [check [written [list rise_constraint $::zeros]] [direct rise_constraint [at_points $values]]]
    lassign [dict get $checked $::key rise_constraint worst] x y value found error
    list $x $y [ps $error]
}

# misses with one direct value at the last point of the list and zero at the others
proc misses_at {value} {
    set checked [check [written [list rise_constraint $::zeros]] [direct rise_constraint [at_points [list 0 0 0 $value]]]]
    llength [whetau::offgrid::misses $checked]
}

# LOOKUP
# (1.25, 2.5) lies in [1, 2] x [1, 3]: u = 0.25, v = 0.75, corners 10 14 12 20
#   0.75*0.25*10 + 0.75*0.75*14 + 0.25*0.25*12 + 0.25*0.75*20 = 1.875 + 7.875 + 0.75 + 3.75 = 14.25
test offgrid-lookup-first {a point in the first interval of both axes} -body {
    lookup 1.25 2.5
} -result 14.2500

# (3.5, 3.5) lies in [2, 4] x [3, 4]: u = 0.75, v = 0.5, corners 20 23 25 40
#   0.25*0.5*20 + 0.25*0.5*23 + 0.75*0.5*25 + 0.75*0.5*40 = 2.5 + 2.875 + 9.375 + 15 = 29.75
test offgrid-lookup-last {a point in the last interval of both axes} -body {
    lookup 3.5 3.5
} -result 29.7500

# (1.5, 3.25) lies in [1, 2] x [3, 4]: u = 0.5, v = 0.25, corners 14 16 20 23
#   0.5*0.75*14 + 0.5*0.25*16 + 0.5*0.75*20 + 0.5*0.25*23 = 5.25 + 2 + 7.5 + 2.875 = 17.625
test offgrid-lookup-mixed {the first interval of index_1 with the last of index_2} -body {
    lookup 1.5 3.25
} -result 17.6250

# (3, 2) lies in [2, 4] x [1, 3]: u = 0.5, v = 0.5, corners 12 20 18 25
#   0.25 * (12 + 20 + 18 + 25) = 18.75
# Whole numbers in the index and the point must not turn u and v into integer quotients.
test offgrid-lookup-integers {a point and index of whole numbers interpolate as reals} -body {
    lookup 3 2
} -result 18.7500

test offgrid-lookup-on-grid {a point on grid values gives the table value} -body {
    list [lookup 2 3] [lookup 1 1] [lookup 2 1]
} -result {20.0000 10.0000 12.0000}

test offgrid-lookup-last-value {a point at the last value of both indexes gives the last corner} -body {
    list [lookup 4 4] [lookup 4 1] [lookup 1 4]
} -result {40.0000 18.0000 16.0000}

# FAILED LOOKUPS
test offgrid-lookup-below {a point below index_1 fails} -body {
    lookup 0.5 2
} -returnCodes error -match glob -result {*index_1 point 0.5 lies outside 1 to 4*}

test offgrid-lookup-above {a point above index_2 fails} -body {
    lookup 2 4.5
} -returnCodes error -match glob -result {*index_2 point 4.5 lies outside 1 to 4*}

test offgrid-lookup-missing-row {a table with a row fewer than index_1 fails} -body {
    whetau::offgrid::lookup $index_1 $index_2 [lrange $rows 0 1] 1.5 2
} -returnCodes error -match glob -result {*the table has 2 rows for 3 index_1 values*}

test offgrid-lookup-short-row {a row with a value missing fails} -body {
    whetau::offgrid::lookup $index_1 $index_2 [lreplace $rows 1 1 {12 20}] 1.5 2
} -returnCodes error -match glob -result {*a row has 2 values for 3 index_2 values*}

test offgrid-lookup-garbled {a value that is not a number fails with its text} -body {
    whetau::offgrid::lookup $index_1 $index_2 [lreplace $rows 2 2 {18 1.0x 40}] 1.5 2
} -returnCodes error -match glob -result {*table value '1.0x' is not a number*}

# POINTS
# interval midpoints of an index, one an interval
test offgrid-interval-midpoints {each interval has its midpoint} -body {
    lmap value [whetau::offgrid::interval_midpoints {0.01 0.5 1.17 1.5}] {format %.4f $value}
} -result {0.2550 0.8350 1.3350}

test offgrid-interval-midpoints-one {one value has no interval} -body {
    whetau::offgrid::interval_midpoints {0.5}
} -returnCodes error -match glob -result {*needs two values for an interval, got '0.5'*}

test offgrid-interval-midpoints-falling {values that do not rise fail} -body {
    whetau::offgrid::interval_midpoints {0.01 0.5 0.5 1.5}
} -returnCodes error -match glob -result {*index values must be numbers that rise, got '0.01 0.5 0.5 1.5'*}

test offgrid-interval-midpoints-garbled {a value that is not a number fails} -body {
    whetau::offgrid::interval_midpoints {0.01 0.5x 1.5}
} -returnCodes error -match glob -result {*index values must be numbers that rise*}

# Worked lists of interval pairs {i j}. With p intervals on index_1, q on index_2 and K the
# larger, step k of the main diagonal is (floor(k p / K), floor(k q / K)) and of the cross
# diagonal (floor(k p / K), q - 1 - floor(k q / K)).
#   3 values (2 intervals): main (0 0) (1 1), cross (0 1) (1 0): every pair of the table
#   6 values (5 intervals): main (0 0) .. (4 4), cross (0 4) (1 3) (2 2) (3 1) (4 0); (2 2) is on both
#   9 values (8 intervals): main (0 0) .. (7 7), cross (0 7) (1 6) .. (7 0); the two never meet
#   3 by 9 values (2 and 8 intervals): i = floor(k / 4) = 0 0 0 0 1 1 1 1, main j = k, cross j = 7 - k
#   9 by 6 values (8 and 5 intervals): i = k, main j = floor(5 k / 8) = 0 0 1 1 2 3 3 4, cross
#     j = 4 - main j = 4 4 3 3 2 1 1 0; (4 2) is on both
test offgrid-pairs-three {3 values on each axis give the four pairs of the table} -body {
    whetau::offgrid::pairs 2 2
} -result {{0 0} {0 1} {1 0} {1 1}}

test offgrid-pairs-six {6 values on each axis give both diagonals, the middle pair once} -body {
    whetau::offgrid::pairs 5 5
} -result {{0 0} {0 4} {1 1} {1 3} {2 2} {3 1} {3 3} {4 0} {4 4}}

test offgrid-pairs-nine {9 values on each axis give both diagonals, 16 pairs} -body {
    whetau::offgrid::pairs 8 8
} -result {{0 0} {0 7} {1 1} {1 6} {2 2} {2 5} {3 3} {3 4} {4 3} {4 4} {5 2} {5 5} {6 1} {6 6} {7 0} {7 7}}

test offgrid-pairs-three-by-nine {3 values on index_1 and 9 on index_2} -body {
    whetau::offgrid::pairs 2 8
} -result {{0 0} {0 1} {0 2} {0 3} {0 4} {0 5} {0 6} {0 7} {1 0} {1 1} {1 2} {1 3} {1 4} {1 5} {1 6} {1 7}}

test offgrid-pairs-nine-by-six {9 values on index_1 and 6 on index_2} -body {
    whetau::offgrid::pairs 8 5
} -result {{0 0} {0 4} {1 0} {1 4} {2 1} {2 3} {3 1} {3 3} {4 2} {5 1} {5 3} {6 1} {6 3} {7 0} {7 4}}

test offgrid-pairs-main {the main diagonal keeps the two corner pairs of the cross diagonal} -body {
    list [whetau::offgrid::pairs 5 5 main] [whetau::offgrid::pairs 2 2 main]
} -result {{{0 0} {0 4} {1 1} {2 2} {3 3} {4 0} {4 4}} {{0 0} {0 1} {1 0} {1 1}}}

# every interval of both axes holds a point, on grids of 2 to 10 values, both lists
test offgrid-pairs-every-interval {every interval of index_1 and of index_2 is paired, and the four corner pairs are there} -body {
    set out {}
    foreach mode {both main} {
        for {set p 1} {$p <= 9} {incr p} {
            for {set q 1} {$q <= 9} {incr q} {
                set pairs [whetau::offgrid::pairs $p $q $mode]
                set is [lsort -unique -integer [lmap pair $pairs {lindex $pair 0}]]
                set js [lsort -unique -integer [lmap pair $pairs {lindex $pair 1}]]
                set corners [list {0 0} [list 0 [expr {$q - 1}]] [list [expr {$p - 1}] 0] [list [expr {$p - 1}] [expr {$q - 1}]]]
                if {[llength $is] != $p || [llength $js] != $q} {
                    lappend out "$mode $p $q: $pairs"
                }
                foreach corner $corners {
                    if {$corner ni $pairs} {
                        lappend out "$mode $p $q lacks $corner"
                    }
                }
            }
        }
    }
    set out
} -result {}

test offgrid-pairs-unknown {a diagonal mode other than both or main fails} -body {
    whetau::offgrid::pairs 2 2 cross
} -returnCodes error -match glob -result {*must be one of both, main, got 'cross'*}

test offgrid-pairs-none {an axis without an interval fails} -body {
    whetau::offgrid::pairs 0 2
} -returnCodes error -match glob -result {*must be whole numbers of at least 1, got '0' and '2'*}

# points of the 3 by 3 table above: midpoints 1.5 and 3.0 of index_1, 2.0 and 3.5 of index_2
test offgrid-points-three {the points of a 3 by 3 table are its four interval middles} -body {
    set check_points
} -result {{1.5 2.0} {1.5 3.5} {3.0 2.0} {3.0 3.5}}

# 9 values on index_1 and 6 on index_2, as in the worked pairs above, in ns and grouped by
# index_1 value for the jobs: midpoints 0.0253125 0.0559375 0.101875 0.19375 0.3775 0.665 1.0
# 1.335 of index_1 and 0.040625 0.163125 0.3775 0.665 1.165 of index_2
test offgrid-points-kit-slews {the points of a 9 by 6 grid in ns, grouped by row for the jobs} -body {
    set found [whetau::offgrid::points {0.01 0.040625 0.07125 0.1325 0.255 0.5 0.83 1.17 1.5} {0.01 0.07125 0.255 0.5 0.83 1.5}]
    set out {}
    dict for {x ys} [whetau::offgrid::rows $found] {
        lappend out [format %.7g $x] [lmap y $ys {format %.7g $y}]
    }
    set out
} -result {0.0253125 {0.040625 1.165} 0.0559375 {0.040625 1.165} 0.101875 {0.163125 0.665} 0.19375 {0.163125 0.665} 0.3775 0.3775 0.665 {0.163125 0.665} 1 {0.163125 0.665} 1.335 {0.040625 1.165}}

# CHECK
# The written table is the one above in ps. At the four points the lookups are
#   (1.5, 2.0):  0.25 * (10 + 14 + 12 + 20) = 14.0
#   (1.5, 3.5):  0.25 * (14 + 16 + 20 + 23) = 18.25
#   (3.0, 2.0):  0.25 * (12 + 20 + 18 + 25) = 18.75
#   (3.0, 3.5):  0.25 * (20 + 23 + 25 + 40) = 27.0
# and against direct values 14.5 18.0 18.75 29.0 the errors are -0.5 +0.25 0 -2.0.
test offgrid-check-points {every point carries its slews, both values and the error, and the worst is the largest} -body {
    set checked [check [written [list rise_constraint [seconds $rows]]] \
        [direct rise_constraint [at_points {14.5e-12 18.0e-12 18.75e-12 29.0e-12}]]]
    set figures [dict get $checked $key rise_constraint]
    set out {}
    foreach point [dict get $figures points] {
        lassign $point x y value found error
        lappend out [list $x $y [ps $value] [ps $found] [ps $error]]
    }
    lassign [dict get $figures worst] x y - - error
    list $out [list $x $y [ps $error]]
} -result {{{1.5 2.0 14.500 14.000 -0.500} {1.5 3.5 18.000 18.250 0.250} {3.0 2.0 18.750 18.750 0.000} {3.0 3.5 29.000 27.000 -2.000}} {3.0 3.5 -2.000}}

test offgrid-check-edges {each edge of the direct searches is checked against the same edge written} -body {
    set checked [check [written [list rise_constraint [seconds $rows] fall_constraint $zeros]] \
        [direct rise_constraint {{1.5 2.0 14.0e-12}} fall_constraint {{1.5 2.0 1.0e-12}}]]
    list [ps [lindex [dict get $checked $key rise_constraint worst] 4]] [ps [lindex [dict get $checked $key fall_constraint worst] 4]]
} -result {0.000 -1.000}

# With the written rise table on {2 4 8} x {2 6 8}, (3, 3.5) lies in [2, 4] x [2, 6]: u = 0.5,
# v = 0.375, corners 10 14 12 20
#   0.5*0.625*10 + 0.5*0.375*14 + 0.5*0.625*12 + 0.5*0.375*20 = 3.125 + 2.625 + 3.75 + 3.75 = 13.25
# while on index_1 and index_2 it would read 27.0.
test offgrid-check-edge-index {the written table's per-edge index values are used where they are given} -body {
    set checked [check [written [list rise_constraint [seconds $rows] rise_constraint_index_1 {2 4 8} rise_constraint_index_2 {2 6 8}]] \
        [direct rise_constraint {{3.0 3.5 13.0e-12}}]]
    lassign [dict get $checked $key rise_constraint worst] x y value found error
    list $x $y [ps $found] [ps $error]
} -result {3.0 3.5 13.250 0.250}

# THE CREASE OF TWO SIDE STATES
# A table written as the larger of two side states is the larger of two surfaces, with a crease
# where they cross. Here both are planes in ps of the slews x and y in ns:
#   a = 100 + 100 x + 20 y        b = 300 - 100 x + 40 y
# which cross where x = 1 + 0.1 y. On the grid {0.5 1.5} x {0.5 1.5} the written corners are
#   (0.5, 0.5) 270 (b)   (0.5, 1.5) 310 (b)   (1.5, 0.5) 260 (a)   (1.5, 1.5) 280 (a)
# all different, so lookup at the one check point (1, 1) is (270 + 310 + 260 + 280) / 4 = 280 ps,
# while there a = 220 and b = 240 ps: the direct value is 240 ps and lookup lies 40 ps above it.
proc crease {x y} {
    expr {max(100 + 100 * $x + 20 * $y, 300 - 100 * $x + 40 * $y) * 1e-12}
}
proc crease_table {index_1 index_2} {
    lmap x $index_1 {lmap y $index_2 {crease $x $y}}
}
proc crease_check {index_1 index_2} {
    set written [dict create $::key [dict create index_1 $index_1 index_2 $index_2 rise_constraint [crease_table $index_1 $index_2]]]
    set found [lmap point [whetau::offgrid::points $index_1 $index_2] {list {*}$point [crease {*}$point]}]
    set checked [check $written [direct rise_constraint $found]]
    lassign [dict get $checked $::key rise_constraint worst] x y value lookup error
    list $x $y [ps $value] [ps $lookup] [ps $error] [llength [whetau::offgrid::misses $checked]]
}

test offgrid-crease-found {the check finds the crease between two grid points of both axes} -body {
    crease_check {0.5 1.5} {0.5 1.5}
} -result {1.0 1.0 240.000 280.000 40.000 1}

# WORST POINT
# the points are (1.5, 2.0), (1.5, 3.5), (3.0, 2.0) and (3.0, 3.5)
test offgrid-worst-first {the larger |error| is kept when it comes first, though it is negative} -body {
    worst_against_zero {2.5e-12 -1e-12 0 0}
} -result {1.5 2.0 -2.500}

test offgrid-worst-last {the larger |error| is taken when it comes last} -body {
    worst_against_zero {-1e-12 0 0 2.5e-12}
} -result {3.0 3.5 -2.500}

test offgrid-worst-last-positive {a larger positive error after a smaller negative one is taken} -body {
    worst_against_zero {1e-12 0 -2.5e-12 0}
} -result {3.0 2.0 2.500}

test offgrid-worst-equal {of equal |errors| the first is kept} -body {
    worst_against_zero {0 2e-12 0 -2e-12}
} -result {1.5 3.5 -2.000}

# BOUND
test offgrid-bound {the bound is 3 ps} -body {
    ps $whetau::offgrid::bound
} -result 3.000

test offgrid-miss-positive {an error of +3.01 ps is a miss} -body {
    misses_at -3.01e-12
} -result 1

test offgrid-miss-negative {an error of -3.01 ps is a miss} -body {
    misses_at 3.01e-12
} -result 1

test offgrid-inside-positive {an error of +2.99 ps is not a miss} -body {
    misses_at -2.99e-12
} -result 0

test offgrid-inside-negative {an error of -2.99 ps is not a miss} -body {
    misses_at 2.99e-12
} -result 0

test offgrid-misses-name {a miss names its key, its edge and its worst point, and the edge inside the bound is left alone} -body {
    set checked [check [written [list rise_constraint $zeros fall_constraint $zeros]] \
        [direct rise_constraint [at_points {1e-12 2.99e-12 0 0}] fall_constraint [at_points {0 -3.01e-12 1e-12 0}]]]
    set out {}
    foreach miss [whetau::offgrid::misses $checked] {
        lassign $miss missed edge worst
        lappend out [list $missed $edge [lrange $worst 0 1] [ps [lindex $worst 4]]]
    }
    set out
} -result {{{D CLK setup_rising} fall_constraint {1.5 3.5} 3.010}}

# FAILED CHECKS
test offgrid-check-no-written-table {direct searches of a table never written fail} -body {
    check [written [list rise_constraint $zeros]] \
        [dict create {D CLK hold_rising} [dict create rise_constraint {{1.5 2 0}}]]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfxtp_2 D CLK hold_rising rise_constraint has direct searches but no written table*}

test offgrid-check-no-written-edge {direct searches of an edge the written table lacks fail} -body {
    check [written [list rise_constraint $zeros]] [direct fall_constraint {{1.5 2 0}}]
} -returnCodes error -match glob -result {*D CLK setup_rising fall_constraint has direct searches but no written table*}

test offgrid-check-written-unchecked {a written edge without direct searches fails} -body {
    check [written [list rise_constraint $zeros fall_constraint $zeros]] [direct rise_constraint {{1.5 2 0}}]
} -returnCodes error -match glob -result {*D CLK setup_rising fall_constraint is written but has no direct searches*}

test offgrid-check-no-points {a table with an empty list of direct searches fails} -body {
    check [written [list rise_constraint $zeros]] [direct rise_constraint {}]
} -returnCodes error -match glob -result {*D CLK setup_rising rise_constraint has no direct search*}

test offgrid-check-missing-value {a direct search without its value fails} -body {
    check [written [list rise_constraint $zeros]] [direct rise_constraint {{1.5 2 0} {1.5 3.5}}]
} -returnCodes error -match glob -result {*a direct search must be {x y value}, got '1.5 3.5'*}

test offgrid-check-nan {a direct result of nan fails with its point} -body {
    check [written [list rise_constraint $zeros]] [direct rise_constraint {{1.5 2 0} {1.5 3.5 nan}}]
} -returnCodes error -match glob -result {*direct search result 'nan' at (1.5, 3.5) is not a number*}

test offgrid-check-garbled {a direct result that is not a number fails with its text} -body {
    check [written [list rise_constraint $zeros]] [direct rise_constraint {{1.5 2 x} {1.5 3.5 0}}]
} -returnCodes error -match glob -result {*direct search result 'x' at (1.5, 2) is not a number*}

test offgrid-check-garbled-slew {a direct point whose slew is not a number fails naming the table} -body {
    check [written [list rise_constraint $zeros]] [direct rise_constraint {{1.5 2y 0}}]
} -returnCodes error -match glob -result {*D CLK setup_rising rise_constraint: lookup: index_2 point '2y' is not a number*}

test offgrid-check-outside {a direct point outside the written grid fails naming the table} -body {
    check [written [list rise_constraint $zeros]] [direct rise_constraint {{1.5 5 0}}]
} -returnCodes error -match glob -result {*D CLK setup_rising rise_constraint: lookup: index_2 point 5 lies outside 1 to 4*}

test offgrid-check-unknown-edge {an edge that is not a constraint edge fails} -body {
    check [written [list rise_constraint $zeros]] [direct cell_rise {{1.5 2 0}}]
} -returnCodes error -match glob -result {*'cell_rise' is not a constraint edge*}

# ARC CLASSES
test offgrid-class-cells {every constrained pin of the cell table has its class} -body {
    set out {}
    foreach cell [whetau::cells::names] {
        foreach entry [whetau::cells::get $cell constraints] {
            lassign [dict get $entry types] setup hold
            lappend out [list [string map {sky130_fd_sc_hd__ ""} $cell] [dict get $entry pin] \
                [whetau::offgrid::arc_class $cell [dict get $entry pin] $setup rise_constraint] \
                [whetau::offgrid::arc_class $cell [dict get $entry pin] $hold fall_constraint]]
        }
    }
    join $out \n
} -result [join {
    {dfxtp_2 D {flop data setup rise} {flop data hold fall}}
    {dfrtp_4 D {reset flop data setup rise} {reset flop data hold fall}}
    {sdfxtp_1 D {flop data setup rise} {flop data hold fall}}
    {sdfxtp_1 SCD {scan setup rise} {scan hold fall}}
    {sdfxtp_1 SCE {scan setup rise} {scan hold fall}}
    {edfxtp_1 D {flop data setup rise} {flop data hold fall}}
    {edfxtp_1 DE {enable setup rise} {enable hold fall}}
    {dlxtp_1 D {latch setup rise} {latch hold fall}}
    {dlclkp_2 GATE {clock gate setup rise} {clock gate hold fall}}
} \n]

test offgrid-class-edges {the class follows the edge and the check, not the clock edge} -body {
    list [whetau::offgrid::arc_class sky130_fd_sc_hd__dfxtp_2 D hold_rising rise_constraint] \
        [whetau::offgrid::arc_class sky130_fd_sc_hd__dlxtp_1 D setup_falling fall_constraint]
} -result {{flop data hold rise} {latch setup fall}}

test offgrid-class-recovery {a timing type other than setup or hold fails} -body {
    whetau::offgrid::arc_class sky130_fd_sc_hd__dfrtp_4 RESET_B recovery_rising rise_constraint
} -returnCodes error -match glob -result {*timing type 'recovery_rising' is not a setup or hold type*}

# BY CLASS
proc checked_one {key edge error} {
    set point [list 0.255 1.0 0.0 $error $error]
    dict create $key [dict create $edge [dict create points [list $point] worst $point]]
}

proc class_worst {first second} {
    set checks [dict create \
        sky130_fd_sc_hd__dfxtp_2 [checked_one {D CLK setup_rising} rise_constraint $first] \
        sky130_fd_sc_hd__edfxtp_1 [checked_one {D CLK setup_rising} rise_constraint $second]]
    lassign [dict get [whetau::offgrid::by_class $checks] {flop data setup rise}] cell key edge worst
    list $cell $key $edge [ps [lindex $worst 4]]
}

test offgrid-class-worst-first {the worst of a class is kept when its cell comes first} -body {
    class_worst -2e-12 1e-12
} -result {sky130_fd_sc_hd__dfxtp_2 {D CLK setup_rising} rise_constraint -2.000}

test offgrid-class-worst-last {the worst of a class is taken when its cell comes last} -body {
    class_worst 1e-12 -2e-12
} -result {sky130_fd_sc_hd__edfxtp_1 {D CLK setup_rising} rise_constraint -2.000}

test offgrid-class-apart {classes are kept apart, each with its own worst} -body {
    set first [checked_one {D CLK setup_rising} rise_constraint 1e-12]
    dict set first {D CLK hold_rising} fall_constraint [dict get [checked_one {D CLK hold_rising} fall_constraint -0.5e-12] {D CLK hold_rising} fall_constraint]
    set second [checked_one {DE CLK setup_rising} rise_constraint 2e-12]
    dict set second {D CLK setup_rising} rise_constraint [dict get [checked_one {D CLK setup_rising} rise_constraint 0.5e-12] {D CLK setup_rising} rise_constraint]
    set out {}
    dict for {class found} [whetau::offgrid::by_class [dict create sky130_fd_sc_hd__dfxtp_2 $first sky130_fd_sc_hd__edfxtp_1 $second]] {
        lappend out [list $class [lindex $found 0] [ps [lindex $found 3 4]]]
    }
    lsort -index 0 $out
} -result {{{enable setup rise} sky130_fd_sc_hd__edfxtp_1 2.000} {{flop data hold fall} sky130_fd_sc_hd__dfxtp_2 -0.500} {{flop data setup rise} sky130_fd_sc_hd__dfxtp_2 1.000}}

# POINT TEXT
test offgrid-point-text-negative {a negative error is written with its sign in ps} -body {
    whetau::offgrid::point_text {0.255 1.0 1.5e-10 1.47e-10 -3e-12}
} -result {-3.00 ps at (0.255, 1) ns, direct 150.00 ps, lookup 147.00 ps}

test offgrid-point-text-positive {a positive error is written with a plus sign} -body {
    whetau::offgrid::point_text {0.01 1.17 1e-10 1.025e-10 2.5e-12}
} -result {+2.50 ps at (0.01, 1.17) ns, direct 100.00 ps, lookup 102.50 ps}

# DIRECT SEARCHES UNDER SEVERAL VECTORS
# SCE setup rise of sdfxtp_1 at one off-grid point, under its first side state's two storing
# vectors (and the second side state's first where given)
proc vector_jobs {first second {third {}}} {
    set good {}
    foreach name [whetau::constraint::figures 1] {
        dict set good $name 1
    }
    set jobs {}
    set results {}
    foreach {side store value} [list 0 0 $first 0 1 $second 1 0 $third] {
        if {$value eq ""} continue
        set id [list offgrid sdfxtp_1 SCE CLK setup_rising rise_constraint [whetau::constraint::variant $side $store] 0]
        lappend jobs [dict create id $id arc {pin SCE related CLK type setup_rising edge rise_constraint} \
            side $side store $store row 0 index_1 {0.2} index_2 {0.3}]
        dict set results $id [dict create status ok figures [dict replace $good pushout_pass_0 $value passfail_pass_0 $value]]
    }
    whetau::offgrid::collect sky130_fd_sc_hd__sdfxtp_1 $jobs $results
}

test offgrid-collect-vector-second {the second vector's larger value is taken} -body {
    vector_jobs 1.5e-10 2.5e-10
} -result {{SCE CLK setup_rising} {rise_constraint {{0.2 0.3 2.5e-10}}}}

test offgrid-collect-vector-first {the first vector's larger value is taken} -body {
    vector_jobs 2.5e-10 1.5e-10
} -result {{SCE CLK setup_rising} {rise_constraint {{0.2 0.3 2.5e-10}}}}

test offgrid-collect-vector-missing {a point that one side state's vector lacks fails} -body {
    set good {}
    foreach name [whetau::constraint::figures 1] {
        dict set good $name 1
    }
    set jobs {}
    set results {}
    foreach {side store y} {0 0 0.3 0 1 0.3 0 0 0.4} {
        set id [list offgrid sdfxtp_1 SCE CLK setup_rising rise_constraint [whetau::constraint::variant $side $store] $y]
        lappend jobs [dict create id $id arc {pin SCE related CLK type setup_rising edge rise_constraint} \
            side $side store $store row 0 index_1 {0.2} index_2 [list $y]]
        dict set results $id [dict create status ok figures [dict replace $good pushout_pass_0 1e-10]]
    }
    whetau::offgrid::collect sky130_fd_sc_hd__sdfxtp_1 $jobs $results
} -returnCodes error -result {off-grid: sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint at (0.2, 0.4) ns has 1 of 2 side states and storing vectors}

test offgrid-jobs-vectors {each side state and storing vector of a table has its own searches, which wait for that vector's rows} -body {
    set context [whetau::characterise::default_context sdfxtp_1]
    set out {}
    foreach job [whetau::offgrid::jobs [whetau::cells::full sdfxtp_1] tt_025C_1v80 $context] {
        set id [dict get $job id]
        if {[lrange $id 2 5] ne {SCE CLK hold_rising rise_constraint} || [lindex $id end] != 0} continue
        lappend out [list [lindex $id 6] [dict get $job side] [dict get $job store] [dict get $job arc store] \
            [lsort -unique [lmap after [dict get $job after] {lindex $after 6}]]]
    }
    set out
} -result {{side0 0 0 {D 1 SCD 1 SCE 0} side0} {side0-store1 0 1 {D 0 SCD 1 SCE 1} side0-store1} {side1 1 0 {D 0 SCD 0 SCE 0} side1} {side1-store1 1 1 {D 1 SCD 0 SCE 1} side1-store1}}

cleanupTests
