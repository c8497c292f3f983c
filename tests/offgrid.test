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

# one table each of written and direct, keyed as whetau::constraint::collect keys them
proc written {fields} {
    dict create $::key [dict merge [dict create index_1 $::index_1 index_2 $::index_2] $fields]
}

proc direct {xs ys edge rows args} {
    dict create $::key [dict create index_1 $xs index_2 $ys $edge $rows {*}$args]
}

proc check {written direct} {
    whetau::offgrid::check sky130_fd_sc_hd__dfxtp_2 $written $direct
}

# the worst point against a zero table, in ps where it is a time
proc worst_against_zero {ys values} {
    set checked [check [written [list rise_constraint $::zeros]] [direct {1.5} $ys rise_constraint [list $values]]]
    lassign [dict get $checked $::key rise_constraint worst] x y value found error
    list $x $y [ps $error]
}

proc misses_at {value} {
    set checked [check [written [list rise_constraint $::zeros]] [direct {1.5} {2} rise_constraint [list [list $value]]]]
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

# MIDPOINTS
test offgrid-midpoints-three {three values give the middles of the first and last intervals} -body {
    lmap value [whetau::offgrid::midpoints {0.01 0.5 1.5}] {format %.4f $value}
} -result {0.2550 1.0000}

test offgrid-midpoints-four {four values skip the inner interval} -body {
    lmap value [whetau::offgrid::midpoints {0.01 0.5 1.17 1.5}] {format %.4f $value}
} -result {0.2550 1.3350}

test offgrid-midpoints-two {two values have one interval and one midpoint} -body {
    lmap value [whetau::offgrid::midpoints {0.01 1.5}] {format %.4f $value}
} -result {0.7550}

test offgrid-midpoints-one {one value has no interval} -body {
    whetau::offgrid::midpoints {0.5}
} -returnCodes error -match glob -result {*needs two values for an interval, got '0.5'*}

# CHECK
# The written table is the one above in ps. At the four midpoints the lookups are
#   (1.5, 2.0):  0.25 * (10 + 14 + 12 + 20) = 14.0
#   (1.5, 3.5):  0.25 * (14 + 16 + 20 + 23) = 18.25
#   (3.0, 2.0):  0.25 * (12 + 20 + 18 + 25) = 18.75
#   (3.0, 3.5):  0.25 * (20 + 23 + 25 + 40) = 27.0
# and against direct values 14.5 18.0 18.75 29.0 the errors are -0.5 +0.25 0 -2.0.
test offgrid-check-points {every point carries its slews, both values and the error, and the worst is the largest} -body {
    set checked [check [written [list rise_constraint [seconds $rows]]] \
        [direct {1.5 3.0} {2.0 3.5} rise_constraint [seconds {{14.5 18.0} {18.75 29.0}}]]]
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
        [direct {1.5} {2.0} rise_constraint [seconds {{14.0}}] fall_constraint [seconds {{1.0}}]]]
    list [ps [lindex [dict get $checked $key rise_constraint worst] 4]] [ps [lindex [dict get $checked $key fall_constraint worst] 4]]
} -result {0.000 -1.000}

# With the written rise table on {2 4 8} x {2 6 8}, (3, 3.5) lies in [2, 4] x [2, 6]: u = 0.5,
# v = 0.375, corners 10 14 12 20
#   0.5*0.625*10 + 0.5*0.375*14 + 0.5*0.625*12 + 0.5*0.375*20 = 3.125 + 2.625 + 3.75 + 3.75 = 13.25
# while on index_1 and index_2 it would read 27.0. The direct table's own per-edge index is the
# only one inside the grid.
test offgrid-check-edge-index {per-edge index values of both tables are used where they are given} -body {
    set checked [check [written [list rise_constraint [seconds $rows] rise_constraint_index_1 {2 4 8} rise_constraint_index_2 {2 6 8}]] \
        [direct {9} {9} rise_constraint [seconds {{13.0}}] rise_constraint_index_1 {3.0} rise_constraint_index_2 {3.5}]]
    lassign [dict get $checked $key rise_constraint worst] x y value found error
    list $x $y [ps $found] [ps $error]
} -result {3.0 3.5 13.250 0.250}

# WORST POINT
test offgrid-worst-first {the larger |error| is kept when it comes first, though it is negative} -body {
    worst_against_zero {2 3.5} {2.5e-12 -1e-12}
} -result {1.5 2 -2.500}

test offgrid-worst-last {the larger |error| is taken when it comes last} -body {
    worst_against_zero {2 3.5} {-1e-12 2.5e-12}
} -result {1.5 3.5 -2.500}

test offgrid-worst-last-positive {a larger positive error after a smaller negative one is taken} -body {
    worst_against_zero {2 3.5} {1e-12 -2.5e-12}
} -result {1.5 3.5 2.500}

test offgrid-worst-equal {of equal |errors| the first is kept} -body {
    worst_against_zero {2 3.5} {2e-12 -2e-12}
} -result {1.5 2 -2.000}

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
        [direct {1.5} {2 3.5} rise_constraint {{1e-12 2.99e-12}} fall_constraint {{-3.01e-12 1e-12}}]]
    set out {}
    foreach miss [whetau::offgrid::misses $checked] {
        lassign $miss missed edge worst
        lappend out [list $missed $edge [lrange $worst 0 1] [ps [lindex $worst 4]]]
    }
    set out
} -result {{{D CLK setup_rising} fall_constraint {1.5 2} 3.010}}

# FAILED CHECKS
test offgrid-check-no-written-table {direct searches of a table never written fail} -body {
    check [written [list rise_constraint $zeros]] \
        [dict create {D CLK hold_rising} [dict create index_1 {1.5} index_2 {2} rise_constraint {{0}}]]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfxtp_2 D CLK hold_rising rise_constraint has direct searches but no written table*}

test offgrid-check-no-written-edge {direct searches of an edge the written table lacks fail} -body {
    check [written [list rise_constraint $zeros]] [direct {1.5} {2} fall_constraint {{0}}]
} -returnCodes error -match glob -result {*D CLK setup_rising fall_constraint has direct searches but no written table*}

test offgrid-check-missing-row {direct searches with a row fewer than their points fail} -body {
    check [written [list rise_constraint $zeros]] [direct {1.5 3} {2 3.5} rise_constraint {{0 0}}]
} -returnCodes error -match glob -result {*has 1 rows of direct searches for 2 points*}

test offgrid-check-short-row {a row of direct searches with a value missing fails} -body {
    check [written [list rise_constraint $zeros]] [direct {1.5 3} {2 3.5} rise_constraint {{0 0} {0}}]
} -returnCodes error -match glob -result {*a row of direct searches has 1 values for 2 points*}

test offgrid-check-nan {a direct result of nan fails with its point} -body {
    check [written [list rise_constraint $zeros]] [direct {1.5} {2 3.5} rise_constraint {{0 nan}}]
} -returnCodes error -match glob -result {*direct search result 'nan' at (1.5, 3.5) is not a number*}

test offgrid-check-garbled {a direct result that is not a number fails with its text} -body {
    check [written [list rise_constraint $zeros]] [direct {1.5} {2 3.5} rise_constraint {{x 0}}]
} -returnCodes error -match glob -result {*direct search result 'x' at (1.5, 2) is not a number*}

test offgrid-check-outside {a direct point outside the written grid fails naming the table} -body {
    check [written [list rise_constraint $zeros]] [direct {1.5} {5} rise_constraint {{0}}]
} -returnCodes error -match glob -result {*D CLK setup_rising rise_constraint: lookup: index_2 point 5 lies outside 1 to 4*}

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

test offgrid-check-unsearched {a written table without direct searches fails} -body {
    set written [dict create $key [dict create index_1 $index_1 index_2 $index_2 rise_constraint $rows fall_constraint $rows]]
    check $written [direct {1.5} {2} rise_constraint {{14e-12}}]
} -returnCodes error -match glob -result {*D CLK setup_rising fall_constraint is written but has no direct searches}

cleanupTests
