source [file join [file dirname [info script]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2
set kit_grids [whetau::header::grids [whetau::corner::kit_liberty tt_025C_1v80] $cell]
set kit {0.01 0.5 1.5}
set six {0.01 0.255 0.5 0.83 1.17 1.5}
set five {0.01 0.5 0.83 1.17 1.5}
set constraint_keys {
    {D CLK setup_rising rise_constraint}
    {D CLK setup_rising fall_constraint}
    {D CLK hold_rising rise_constraint}
    {D CLK hold_rising fall_constraint}
}

proc grid_file {name lines} {
    makeFile [join $lines \n] $name
}

proc grid_line {key index_1 index_2} {
    list grid $::cell $key $index_1 $index_2
}

# rows in ps of a function of the related slew x and the constrained slew y, over the six values
proc rows_of {function} {
    lmap x $::six {lmap y $::six {expr $function}}
}

# READ
test grids-read-good {comments and blank lines are skipped and index values read as reals} -body {
    set path [grid_file good.grids [list "# grids" "" \
        [grid_line {D CLK setup_rising rise_constraint} {0.01 0.5 1.5} {0.01 0.255 0.5 1.5}] \
        [grid_line {D CLK hold_rising fall_constraint} {0.01 0.5 1 1.5} {0.01 0.5 1.5}]]]
    whetau::grids::read $path
} -result {sky130_fd_sc_hd__dfxtp_2 {{D CLK setup_rising rise_constraint} {index_1 {0.01 0.5 1.5} index_2 {0.01 0.255 0.5 1.5} line 3} {D CLK hold_rising fall_constraint} {index_1 {0.01 0.5 1.0 1.5} index_2 {0.01 0.5 1.5} line 4}}}

test grids-read-four-items {a line of four items fails with its line} -body {
    whetau::grids::read [grid_file four.grids [list "# grids" \
        [list grid $cell {D CLK setup_rising rise_constraint} {0.01 0.5 1.5}]]]
} -returnCodes error -match glob -result {*four.grids line 2: expected 'grid CELL {PIN RELATED TYPE EDGE} {INDEX_1} {INDEX_2}'*}

test grids-read-short-key {a key of three items fails} -body {
    whetau::grids::read [grid_file short_key.grids [list [grid_line {D CLK setup_rising} $kit $kit]]]
} -returnCodes error -match glob -result {*line 1: the table key must be {PIN RELATED TYPE rise_constraint|fall_constraint}, got 'D CLK setup_rising'*}

test grids-read-edge {an edge other than rise_constraint or fall_constraint fails} -body {
    whetau::grids::read [grid_file edge.grids [list [grid_line {D CLK setup_rising cell_rise} $kit $kit]]]
} -returnCodes error -match glob -result {*the table key must be*got 'D CLK setup_rising cell_rise'*}

test grids-read-not-rising {an index that does not rise fails} -body {
    whetau::grids::read [grid_file falling.grids [list [grid_line {D CLK setup_rising rise_constraint} $kit {0.01 1.5 0.5}]]]
} -returnCodes error -match glob -result {*index values must rise, got '0.01 1.5 0.5'*}

test grids-read-not-number {an index value that is not a number fails with its text} -body {
    whetau::grids::read [grid_file garbled.grids [list [grid_line {D CLK setup_rising rise_constraint} {0.01 0.5x 1.5} $kit]]]
} -returnCodes error -match glob -result {*index value '0.5x' is not a positive number*}

test grids-read-twice {the same table given twice fails} -body {
    whetau::grids::read [grid_file twice.grids [list \
        [grid_line {D CLK setup_rising rise_constraint} $kit $kit] \
        [grid_line {D CLK setup_rising rise_constraint} $six $six]]]
} -returnCodes error -match glob -result {*twice.grids line 2: sky130_fd_sc_hd__dfxtp_2 'D CLK setup_rising rise_constraint' is given twice*}

test grids-read-unknown-cell {a line for a cell outside the cell table fails with its line} -body {
    whetau::grids::read [grid_file unknown_cell.grids [list [grid_line {D CLK setup_rising rise_constraint} $kit $kit] \
        [list grid sky130_fd_sc_hd__nokit_1 {D CLK setup_rising rise_constraint} $kit $kit]]]
} -returnCodes error -match glob -result {*unknown_cell.grids line 2: sky130_fd_sc_hd__nokit_1 is not in the cell table}

test grids-read-unknown-table {a line for a table the cell table does not search fails with its line} -body {
    whetau::grids::read [grid_file unknown_table.grids [list "# grids" [grid_line {Q CLK setup_rising rise_constraint} $kit $kit]]]
} -returnCodes error -match glob -result {*unknown_table.grids line 2: sky130_fd_sc_hd__dfxtp_2 has no constraint table 'Q CLK setup_rising rise_constraint' in the cell table}

test grids-read-kit-table {a line for a kit table outside the cell table fails} -body {
    whetau::grids::read [grid_file recovery.grids [list \
        [list grid sky130_fd_sc_hd__dfrtp_4 {RESET_B CLK recovery_rising rise_constraint} $kit $kit]]]
} -returnCodes error -match glob -result {*recovery.grids line 1: sky130_fd_sc_hd__dfrtp_4 has no constraint table 'RESET_B CLK recovery_rising rise_constraint' in the cell table}

test grids-read-committed {the committed file names only tables of the cell table, and all of them} -body {
    set read [whetau::grids::read [whetau::grids::path]]
    set missing {}
    foreach name [whetau::cells::names] {
        foreach key [whetau::cells::constraint_keys $name] {
            if {![dict exists $read $name $key]} {
                lappend missing [list $name $key]
            }
        }
    }
    list [lsort [dict keys $read]] $missing
} -result [list [lsort [whetau::cells::names]] {}]

test grids-read-missing {a missing file fails naming the command that makes it} -body {
    whetau::grids::read [file join [temporaryDirectory] no_such.grids]
} -returnCodes error -match glob -result {*no_such.grids cannot be read; the committed grids are made by whetau grids*}

# APPLY
test grids-apply-kit {the kit mode leaves the kit's grids alone} -body {
    expr {[whetau::grids::apply $kit_grids $cell kit] eq $kit_grids}
} -result 1

test grids-apply-candidates {every constraint table gets the candidate values on both axes} -body {
    set grids [whetau::grids::apply $kit_grids $cell candidates]
    lmap key $constraint_keys {list [dict get $grids $key index_1] [dict get $grids $key index_2]}
} -result [lrepeat 4 [list $whetau::grids::candidates $whetau::grids::candidates]]

test grids-apply-candidates-others {the delay and pulse width tables keep the kit's grids} -body {
    set grids [whetau::grids::apply $kit_grids $cell candidates]
    set changed {}
    dict for {key grid} $kit_grids {
        if {[dict get $grids $key] ne $grid} {
            lappend changed $key
        }
    }
    list [lsort $changed] [lsort [dict keys $grids]] [llength [dict keys $kit_grids]]
} -result [list [lsort $constraint_keys] [lsort [dict keys $kit_grids]] 11]

test grids-apply-committed {a file naming every table gives each its own values} -body {
    set lines {}
    set chosen [list [list $kit $kit] [list $kit $five] [list $five $kit] [list {0.01 0.255 0.5 1.5} {0.01 0.5 1.17 1.5}]]
    foreach key $constraint_keys pair $chosen {
        lappend lines [grid_line $key {*}$pair]
    }
    set grids [whetau::grids::apply $kit_grids $cell committed [grid_file every.grids $lines]]
    expr {[lmap key $constraint_keys {list [dict get $grids $key index_1] [dict get $grids $key index_2]}] eq $chosen}
} -result 1

test grids-apply-committed-missing {a file that leaves out a table fails naming it} -body {
    set lines {}
    foreach key [lrange $constraint_keys 0 2] {
        lappend lines [grid_line $key $kit $kit]
    }
    whetau::grids::apply $kit_grids $cell committed [grid_file three.grids $lines]
} -returnCodes error -match glob -result {*three.grids has no grid for sky130_fd_sc_hd__dfxtp_2 'D CLK hold_rising fall_constraint'*}

test grids-apply-committed-kit-value {a grid that leaves out a kit value fails} -body {
    set lines {}
    foreach key $constraint_keys {
        lappend lines [grid_line $key $kit [expr {$key eq "D CLK hold_rising rise_constraint" ? {0.01 0.83 1.5} : $kit}]]
    }
    whetau::grids::apply $kit_grids $cell committed [grid_file no_kit_value.grids $lines]
} -returnCodes error -match glob -result {*no_kit_value.grids line 3 gives sky130_fd_sc_hd__dfxtp_2 'D CLK hold_rising rise_constraint' index_2 {0.01 0.83 1.5}, which leaves out a kit value of {0.01 0.5 1.5}}

test grids-apply-unknown-mode {an unknown mode fails listing the known ones} -body {
    whetau::grids::apply $kit_grids $cell nokit
} -returnCodes error -match glob -result {*unknown mode 'nokit' (known: committed, kit, candidates)*}

# SHAPE-PRESERVING CUBIC
# Through (0, 0), (1, 1), (2, 4): the secants are 1 and 3. The inner slope is the weighted
# harmonic mean 6 / (3 / 1 + 3 / 3) = 1.5. The end slopes are ((2 + 1) 1 - 3) / 2 = 0 and
# ((2 + 1) 3 - 1) / 2 = 4. At t = 0.5 the Hermite weights are 0.5, 0.125, 0.5 and -0.125, so
#   x = 0.5:  0.5 * 0 + 0.125 * 0 + 0.5 * 1 - 0.125 * 1.5 = 0.3125
#   x = 1.5:  0.5 * 1 + 0.125 * 1.5 + 0.5 * 4 - 0.125 * 4 = 2.1875
test grids-pchip-slopes {slopes of the worked cubic} -body {
    whetau::grids::pchip_slopes {0 1 2} {0 1 4}
} -result {0.0 1.5 4.0}

test grids-pchip-values {values of the worked cubic in both intervals and at a point of the data} -body {
    set ms [whetau::grids::pchip_slopes {0 1 2} {0 1 4}]
    lmap x {0.5 1.5 1.0} {format %.4f [whetau::grids::pchip_at {0 1 2} {0 1 4} $ms $x]}
} -result {0.3125 2.1875 1.0000}

test grids-pchip-no-overshoot {a step stays between its levels, where a spline would ring} -body {
    set xs {0 1 2 3}
    set ys {0 0 1 1}
    set ms [whetau::grids::pchip_slopes $xs $ys]
    set low 1.0
    set high 0.0
    for {set k 0} {$k <= 30} {incr k} {
        set value [whetau::grids::pchip_at $xs $ys $ms [expr {$k / 10.0}]]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    list $low $high
} -result {0.0 1.0}

test grids-pchip-two-points {two points give a line} -body {
    set ms [whetau::grids::pchip_slopes {1 3} {10 20}]
    list $ms [whetau::grids::pchip_at {1 3} {10 20} $ms 2.5]
} -result {{5.0 5.0} 17.5}

test grids-pchip-falling {values that do not rise fail} -body {
    whetau::grids::pchip_slopes {0 2 1} {0 1 4}
} -returnCodes error -match glob -result {*the values of a cubic must rise, got '0 2 1'*}

test grids-pchip-one-point {one point fails} -body {
    whetau::grids::pchip_slopes {0} {0}
} -returnCodes error -match glob -result {*a cubic needs two or more points*}

test grids-pchip-outside {a point outside the data fails} -body {
    whetau::grids::pchip_at {0 1 2} {0 1 4} {0.0 1.5 4.0} 2.5
} -returnCodes error -match glob -result {*2.5 lies outside 0 to 2*}

# MODEL
# Two side states on {0 1} x {0 1}: planes a = 10 x and b = 10 - 10 x, constant along y. The
# model is the larger, so it is 10 at both ends of x and 5 at x = 0.5, where lookup would read 10.
set plane_a {{0 0} {10 10}}
set plane_b {{10 10} {0 0}}

test grids-model-larger {the model takes the larger side state, in both orders} -body {
    set one [whetau::grids::model {0 1} {0 1} [list $plane_a $plane_b]]
    set two [whetau::grids::model {0 1} {0 1} [list $plane_b $plane_a]]
    lmap model [list $one $two] {
        lmap x {0 0.25 0.5 1} {format %.2f [whetau::grids::model_at $model $x 0.5]}
    }
} -result {{10.00 7.50 5.00 10.00} {10.00 7.50 5.00 10.00}}

test grids-pool {each interval divided into split parts, to 6 significant digits} -body {
    list [whetau::grids::pool {0.01 0.5 1.5} 2] [whetau::grids::pool {0.01 0.040625} 4] [whetau::grids::pool {0.01 0.5} 1]
} -result {{0.01 0.255 0.5 1.0 1.5} {0.01 0.0176562 0.0253125 0.0329687 0.040625} {0.01 0.5}}

# CHOOSE
# One table on index_1 {0.01 0.5 1.5} (the kit's) and index_2 {0.01 0.5 1.0 1.5}, with split 1
# so that the lattice is the run's own points. Along index_1 the values do not change. Along
# index_2 they are 0, 0, 1 - e and 2 ps. On the kit's index_2 lookup at y = 1.0 reads
# (0 + 2) / 2 = 1, e above the run's value; between 0.01 and 0.5 the cubic is flat at 0, so
# nothing else is off. Past a limit of e the chooser adds 1.0.
proc step_rows {e} {
    set row [list 0.0 0.0 [expr {1 - $e}] 2.0]
    list $row $row $row
}
proc choose_step {e limit} {
    lassign [whetau::grids::choose {0.01 0.5 1.5} {0.01 0.5 1.0 1.5} [list [step_rows $e]] $::kit $::kit $limit 1] \
        index_1 index_2 estimate held
    lassign $estimate error x y
    list $index_1 $index_2 [format %.3f $error] $y $held
}

test grids-choose-inside {an error just inside the limit keeps the kit's grid} -body {
    choose_step 1.49 1.5
} -result {{0.01 0.5 1.5} {0.01 0.5 1.5} 1.490 1.0 1}

test grids-choose-past {an error just past the limit adds the value where it lies} -body {
    lrange [choose_step 1.51 1.5] 0 1
} -result {{0.01 0.5 1.5} {0.01 0.5 1.0 1.5}}

test grids-choose-plane {a plane needs only the kit's values} -body {
    lrange [whetau::grids::choose $six $six [list [rows_of {100 + 20 * $x + 10 * $y}]] $kit $kit 0.5] 0 1
} -result [list $kit $kit]

test grids-choose-index-2 {curvature along index_2 adds points on index_2 only} -body {
    lassign [whetau::grids::choose $six $six [list [rows_of {100 + 20 * $x + 40 * $y * $y}]] $kit $kit 1.0] index_1 index_2
    list $index_1 [expr {[llength $index_2] > 3}]
} -result [list $kit 1]

test grids-choose-index-1 {curvature along index_1 adds points on index_1 only} -body {
    lassign [whetau::grids::choose $six $six [list [rows_of {100 + 40 * $x * $x + 20 * $y}]] $kit $kit 1.0] index_1 index_2
    list [expr {[llength $index_1] > 3}] $index_2
} -result [list 1 $kit]

test grids-choose-kit-value {a run whose index lacks a kit value fails} -body {
    whetau::grids::choose {0.01 1.5} $six [list [lrepeat 2 [lrepeat 6 0.0]]] $kit $kit 1.0
} -returnCodes error -match glob -result {*the run's index_1 {0.01 1.5} lacks the kit's value 0.5*}

# The worst error of a grid, picked in both orders: a model with two bumps of different size on
# index_2, one near each end, and the grid of the kit's values. The larger is found whether it
# comes first or last.
proc judge_bumps {first last} {
    set row [list 0.0 $first 0.0 0.0 $last 0.0]
    set state [whetau::grids::state $::six {0.01 0.1 0.5 1.0 1.2 1.5} [list [list $row $row $row $row $row $row]] 1]
    lassign [whetau::grids::judge state $::kit {0.01 0.5 1.5} 0.1] excess error x y
    list [format %.2f $error] $y
}

test grids-judge-worst-first {the larger error is kept when it comes first} -body {
    judge_bumps 2.0 1.0
} -result {-2.00 0.1}

test grids-judge-worst-last {the larger error is taken when it comes last} -body {
    judge_bumps 1.0 2.0
} -result {-2.00 1.2}

# ERRORS OF BOTH SIGNS
# Rows of 100 + 20 x - 40 y^2 on the six values bend down along index_2, so lookup reads below
# the model and every error is negative. On the kit's index_2 the error reaches -10.02 ps at
# (1.0, 1.0), and at 2.5 ps the chooser keeps 0.83 and 1.17 with a worst error of -2.40 ps.
# With rows of 100 + 20 x +- 4 y^3 at 1.6 ps, the subsets {0.01 0.5 0.83 1.5} and
# {0.01 0.5 1.17 1.5} both hold, 1.57 ps and 1.13 ps off in size, and the better one comes
# second. With 100 + 20 x +- 4 (2 - y)^3 the better one is {0.01 0.5 0.83 1.5}, 1.26 ps against
# 1.57 ps, and it comes first.
proc choose_six {function limit} {
    lassign [whetau::grids::choose $::six $::six [list [rows_of $function]] $::kit $::kit $limit] \
        index_1 index_2 estimate held
    list $index_1 $index_2 [format %.2f [lindex $estimate 0]] $held
}

test grids-choose-negative {negative errors past the limit add values and give the estimate} -body {
    choose_six {100 + 20 * $x - 40 * $y * $y} 2.5
} -result [list $kit {0.01 0.5 0.83 1.17 1.5} -2.40 1]

test grids-choose-smaller-second {the subset of smaller error is taken when it comes second} -body {
    choose_six {100 + 20 * $x + 4 * $y ** 3} 1.6
} -result [list $kit {0.01 0.5 1.17 1.5} 1.13 1]

test grids-choose-smaller-first {the subset of smaller error is kept when it comes first} -body {
    choose_six {100 + 20 * $x + 4 * (2 - $y) ** 3} 1.6
} -result [list $kit {0.01 0.5 0.83 1.5} 1.26 1]

test grids-choose-negative-second {of two negative errors the smaller in size is taken when it comes second} -body {
    choose_six {100 + 20 * $x - 4 * $y ** 3} 1.6
} -result [list $kit {0.01 0.5 1.17 1.5} -1.13 1]

test grids-choose-negative-first {of two negative errors the smaller in size is kept when it comes first} -body {
    choose_six {100 + 20 * $x - 4 * (2 - $y) ** 3} 1.6
} -result [list $kit {0.01 0.5 0.83 1.5} -1.26 1]

# At 0.3 ps even the six values leave points past limit, so values are added one at a time. At
# the last step 1.2525 and 1.335 both leave none, 0.22 ps and 0.27 ps off in size (both errors
# negative), and 1.2525 is taken.
test grids-choose-added-negative {an added value is picked by the size of its error, not its sign} -body {
    choose_six {100 + 20 * $x - 4 * $y ** 3} 0.3
} -result [list $kit {0.01 0.5 0.83 1.085 1.2525 1.5} -0.22 1]

# THE CREASE OF TWO SIDE STATES
# Two side states whose planes cross inside the grid, in ps of the slews in ns:
#   a = 100 + 10 x + 10 y        b = 120 - 10 x + 15 y
# cross where x = 1 + 0.25 y, between the kit's 0.5 and 1.5 on index_1 for every y, and the slope
# of the larger plane along x turns by 20 ps/ns there. On the kit's grid the check's point (1.0,
# 0.255) lies in the cell [0.5, 1.5] x [0.01, 0.5], whose corners are max(a, b) = 115.15, 122.5,
# 115.1 and 120 ps: lookup reads 118.19 ps against max(112.55, 113.825) = 113.83 ps, 4.36 ps off.
# The chooser, given both planes on the kit's grid, adds index_1 values until the model holds
# 1.5 ps; the off-grid check of the chosen grid against max(a, b) at its points then holds too.
proc crease_a {x y} { expr {100 + 10 * $x + 10 * $y} }
proc crease_b {x y} { expr {120 - 10 * $x + 15 * $y} }
proc crease_max {x y} { expr {max([crease_a $x $y], [crease_b $x $y])} }

test grids-crease-chosen {the chooser's grid holds the bound at the check's points across the crease} -body {
    set side_a [lmap x $kit {lmap y $kit {crease_a $x $y}}]
    set side_b [lmap x $kit {lmap y $kit {crease_b $x $y}}]
    lassign [whetau::grids::choose $kit $kit [list $side_a $side_b] $kit $kit 1.5] index_1 index_2 estimate held
    set rows [lmap x $index_1 {lmap y $index_2 {crease_max $x $y}}]
    set kit_rows [lmap x $kit {lmap y $kit {crease_max $x $y}}]
    set worst 0.0
    set kit_worst 0.0
    foreach point [whetau::offgrid::points $index_1 $index_2] {
        lassign $point x y
        set worst [expr {max($worst, abs([whetau::offgrid::lookup $index_1 $index_2 $rows $x $y] - [crease_max $x $y]))}]
    }
    foreach point [whetau::offgrid::points $kit $kit] {
        lassign $point x y
        set kit_worst [expr {max($kit_worst, abs([whetau::offgrid::lookup $kit $kit $kit_rows $x $y] - [crease_max $x $y]))}]
    }
    list $held [expr {$kit_worst > 3.0}] [expr {$worst <= 1.5}] [expr {[llength $index_1] > 3}]
} -result {1 1 1 1}

# REPORT TABLES
set report_head {
    "command: bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted -steps constraint"
    "commit: 0123456789ab"
    "constraint points: 144, transients: 1440, per point: 10.0"
}
set setup_rise "sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint"
set hold_fall "sky130_fd_sc_hd__dlxtp_1 D GATE hold_falling fall_constraint"
set scan "sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint"

proc report {name lines {head ""}} {
    if {$head eq ""} {
        set head $::report_head
    }
    makeFile [join [concat $head $lines] \n] $name
}

test grids-report-good {index, pushout and disturbance lines are read and the others skipped} -body {
    set found [whetau::grids::report_tables [report good.txt [list \
        "$setup_rise index ns: 0.01 0.5 1.5 | 0.01 0.5 1.5" \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.00 6.00 | 7.00 8.00 9.00" \
        "$setup_rise passfail: 0.50 1.50 2.50 | 3.50 4.50 5.50 | 6.50 7.50 8.50" \
        "$hold_fall index ns: 0.01 1.5 | 0.01 0.5 1.5" \
        "$hold_fall disturbance: -1.00 -2.00 -3.00 | -4.00 -5.00 -6.00" \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00" \
        "$scan side 1 (D=1 SCD=0) pushout: 31.00 32.00 | 33.00 34.00"]]]
    list [dict get $found command] [dict get $found commit] [dict keys [dict get $found tables]] \
        [dict get $found tables [list $cell {D CLK setup_rising rise_constraint}]] \
        [dict get $found tables {sky130_fd_sc_hd__dlxtp_1 {D GATE hold_falling fall_constraint}} rows] \
        [dict get $found tables {sky130_fd_sc_hd__sdfxtp_1 {SCE CLK setup_rising rise_constraint}} rows]
} -result [list {bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted -steps constraint} 0123456789ab \
    {{sky130_fd_sc_hd__dfxtp_2 {D CLK setup_rising rise_constraint}} {sky130_fd_sc_hd__dlxtp_1 {D GATE hold_falling fall_constraint}} {sky130_fd_sc_hd__sdfxtp_1 {SCE CLK setup_rising rise_constraint}}} \
    {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} rows {{1.00 2.00 3.00} {4.00 5.00 6.00} {7.00 8.00 9.00}}} \
    {{-1.00 -2.00 -3.00} {-4.00 -5.00 -6.00}} {{11.00 12.00} {13.00 14.00}}]

test grids-report-row-count {a table with fewer rows than index_1 values fails} -body {
    whetau::grids::report_tables [report rows.txt [list \
        "$setup_rise index ns: 0.01 0.5 1.5 | 0.01 0.5 1.5" \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.00 6.00"]]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint has 2 rows for 3 index_1 values*}

test grids-report-row-length {a row of the wrong length fails} -body {
    whetau::grids::report_tables [report length.txt [list \
        "$setup_rise index ns: 0.01 0.5 1.5 | 0.01 0.5 1.5" \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.00 | 7.00 8.00 9.00"]]
} -returnCodes error -match glob -result {*D CLK setup_rising rise_constraint has a row of 2 values for 3 index_2 values*}

test grids-report-garbled {a value that is not a number fails with its line} -body {
    whetau::grids::report_tables [report garbled.txt [list \
        "$setup_rise index ns: 0.01 0.5 1.5 | 0.01 0.5 1.5" \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.0x 6.00 | 7.00 8.00 9.00"]]
} -returnCodes error -match glob -result {*garbled.txt line 5: '5.0x' is not a number*}

test grids-report-no-index {a table with no index line fails} -body {
    whetau::grids::report_tables [report no_index.txt [list \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.00 6.00 | 7.00 8.00 9.00"]]
} -returnCodes error -match glob -result {*gives no index_1 for sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint*}

test grids-report-sides {each side state's table is read, in the order of its number} -body {
    set found [whetau::grids::report_tables [report sides.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 31.00 32.00 | 33.00 34.00" \
        "$scan side 1 (D=1 SCD=0) pushout: 31.00 32.00 | 33.00 34.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00"]]]
    dict get $found tables {sky130_fd_sc_hd__sdfxtp_1 {SCE CLK setup_rising rise_constraint}} sides
} -result {{{21.00 22.00} {23.00 24.00}} {{31.00 32.00} {33.00 34.00}}}

test grids-report-stores {the lines of each storing vector are skipped, and the side states' own are read} -body {
    set found [whetau::grids::report_tables [report stores.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 31.00 32.00 | 33.00 34.00" \
        "$scan side 0 (D=0 SCD=1) store 0 (D=0 SCD=1 SCE=0) pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 0 (D=0 SCD=1) store 1 (D=0 SCD=0 SCE=1) pushout: 21.00 22.00 | 23.00 24.00" \
        "$scan store written: 1 1 | 1 1" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00" \
        "$scan side 1 (D=1 SCD=0) pushout: 31.00 32.00 | 33.00 34.00"]]]
    dict get $found tables {sky130_fd_sc_hd__sdfxtp_1 {SCE CLK setup_rising rise_constraint}} sides
} -result {{{21.00 22.00} {23.00 24.00}} {{31.00 32.00} {33.00 34.00}}}

test grids-report-side-twice {a side state given twice fails with its line} -body {
    whetau::grids::report_tables [report side_twice.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00"]]
} -returnCodes error -match glob -result {*side_twice.txt line 7: side state 0 of sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint is given twice*}

test grids-report-side-missing {side states that skip a number fail} -body {
    whetau::grids::report_tables [report side_gap.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 1 (D=1 SCD=0) pushout: 31.00 32.00 | 33.00 34.00" \
        "$scan side 2 (D=1 SCD=1) pushout: 31.00 32.00 | 33.00 34.00"]]
} -returnCodes error -match glob -result {*gives side states {1 2} of sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint, where the cell table has 0 to 1}

test grids-report-side-cut {a table cut after its first side state fails} -body {
    whetau::grids::report_tables [report side_cut.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00"]]
} -returnCodes error -match glob -result {*gives side states {0} of sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint, where the cell table has 0 to 1}

test grids-report-side-extra {a side state past those of the cell table fails} -body {
    whetau::grids::report_tables [report side_extra.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00" \
        "$scan side 1 (D=1 SCD=0) pushout: 31.00 32.00 | 33.00 34.00" \
        "$scan side 2 (D=1 SCD=1) pushout: 31.00 32.00 | 33.00 34.00"]]
} -returnCodes error -match glob -result {*gives side states {0 1 2} of sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint, where the cell table has 0 to 1}

test grids-report-side-one {side states of a table searched under one state fail} -body {
    whetau::grids::report_tables [report side_one.txt [list \
        "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" \
        "$setup_rise pushout: 11.00 12.00 | 13.00 14.00" \
        "$setup_rise side 0 (D=0) pushout: 21.00 22.00 | 23.00 24.00"]]
} -returnCodes error -match glob -result {*gives side states {0} of sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint, which the cell table searches under one side state}

test grids-report-side-short {a side state's table with a row fewer than index_1 fails} -body {
    whetau::grids::report_tables [report side_short.txt [list \
        "$scan index ns: 0.01 1.5 | 0.01 1.5" \
        "$scan pushout: 11.00 12.00 | 13.00 14.00" \
        "$scan side 0 (D=0 SCD=1) pushout: 21.00 22.00 | 23.00 24.00" \
        "$scan side 1 (D=1 SCD=0) pushout: 31.00 32.00"]]
} -returnCodes error -match glob -result {*SCE CLK setup_rising rise_constraint has 1 rows for 2 index_1 values*}

test grids-report-unknown-cell {a table of a cell outside the cell table fails with the report's line} -body {
    whetau::grids::report_tables [report unknown_cell.txt [list \
        "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" \
        "sky130_fd_sc_hd__nokit_1 D CLK setup_rising rise_constraint index ns: 0.01 1.5 | 0.01 1.5"]]
} -returnCodes error -match glob -result {*unknown_cell.txt line 5: sky130_fd_sc_hd__nokit_1 is not in the cell table}

test grids-report-other-cell-arc {a table of a cell with another cell's arc names the report's line, not the kit} -body {
    whetau::grids::report_tables [report other_arc.txt [list \
        "sky130_fd_sc_hd__dlxtp_1 D CLK setup_rising rise_constraint index ns: 0.01 1.5 | 0.01 1.5"]]
} -returnCodes error -match glob -result {*other_arc.txt line 4: sky130_fd_sc_hd__dlxtp_1 has no constraint table 'D CLK setup_rising rise_constraint' in the cell table}

test grids-report-unknown-pin {a table of a pin the cell table does not search fails with the report's line} -body {
    whetau::grids::report_tables [report unknown_pin.txt [list \
        "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" \
        "$setup_rise pushout: 11.00 12.00 | 13.00 14.00" \
        "sky130_fd_sc_hd__dfxtp_2 Q CLK setup_rising rise_constraint pushout: 11.00 12.00 | 13.00 14.00"]]
} -returnCodes error -match glob -result {*unknown_pin.txt line 6: sky130_fd_sc_hd__dfxtp_2 has no constraint table 'Q CLK setup_rising rise_constraint' in the cell table}

test grids-report-index-twice {an index line given twice fails with its line} -body {
    whetau::grids::report_tables [report index_twice.txt [list \
        "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" \
        "$setup_rise pushout: 11.00 12.00 | 13.00 14.00" \
        "$setup_rise index ns: 0.01 0.5 1.5 | 0.01 1.5"]]
} -returnCodes error -match glob -result {*index_twice.txt line 6: the index ns line of sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint is given twice}

test grids-report-values-twice {a second line of values fails with its line} -body {
    whetau::grids::report_tables [report values_twice.txt [list \
        "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" \
        "$setup_rise pushout: 11.00 12.00 | 13.00 14.00" \
        "$setup_rise disturbance: 11.00 12.00 | 13.00 14.00"]]
} -returnCodes error -match glob -result {*values_twice.txt line 6: the disturbance line of sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint is given twice}

test grids-report-points {the count of the constraint points line is read, and "" without one} -body {
    set lines [list "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" "$setup_rise pushout: 11.00 12.00 | 13.00 14.00"]
    list [dict get [whetau::grids::report_tables [report points.txt $lines]] points] \
        [dict get [whetau::grids::report_tables [report no_points.txt $lines [lrange $report_head 0 1]]] points]
} -result {144 {}}

test grids-report-points-garbled {a constraint points line without a count fails} -body {
    whetau::grids::report_tables [report points_garbled.txt [list "$setup_rise index ns: 0.01 1.5 | 0.01 1.5" \
        "$setup_rise pushout: 11.00 12.00 | 13.00 14.00"] [list [lindex $report_head 0] "constraint points: many"]]
} -returnCodes error -match glob -result {*points_garbled.txt line 2: 'many' does not start with a count of constraint points}

test grids-report-no-command {a file with no command line is not a report} -body {
    whetau::grids::report_tables [report no_command.txt [list \
        "$setup_rise index ns: 0.01 0.5 1.5 | 0.01 0.5 1.5" \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.00 6.00 | 7.00 8.00 9.00"] [list "commit: 0123456789ab"]]
} -returnCodes error -match glob -result {*no_command.txt is not a characterise report with constraint tables*}

test grids-report-missing {a missing report fails} -body {
    whetau::grids::report_tables [file join [temporaryDirectory] no_such_report.txt]
} -returnCodes error -match glob -result {*report *no_such_report.txt cannot be read*}

# COMMAND
# Four dfxtp_2 tables on the six-value grid, in ps to two decimals as a report writes them:
# planes for both setup_rising edges, 40 y^2 along index_2 for hold rise and 40 x^2 along index_1
# for hold fall. At -limit 2.5 the planes keep the kit's grid and each curved table gains values
# along its curved axis only. The report head names a run of dfxtp_2 on the committed grids.
proc table_lines {key function criterion {index_1 ""} {index_2 ""}} {
    if {$index_1 eq ""} {
        set index_1 $::six
    }
    if {$index_2 eq ""} {
        set index_2 $::six
    }
    set name "$::cell [join $key { }]"
    set rows [lmap x $index_1 {join [lmap y $index_2 {format %.2f [expr $function]}] " "}]
    list "$name index ns: $index_1 | $index_2" "$name $criterion: [join $rows { | }]" \
        "$name passfail: [join $rows { | }]"
}

proc head_with_points {count} {
    lreplace $::report_head 2 2 "constraint points: $count"
}

# the command on one report, as "CODE FILE_WRITTEN: MESSAGE"
proc refused {name lines} {
    set report [makeFile [join $lines \n] $name.report]
    set out [file join [temporaryDirectory] $name.grids]
    file delete $out
    set code [catch {whetau::grids::command [list -report $report -out $out]} message]
    return "$code [file exists $out]: $message"
}

set command_lines [concat \
    [table_lines {D CLK setup_rising rise_constraint} {100 + 20 * $x + 10 * $y} pushout] \
    [table_lines {D CLK setup_rising fall_constraint} {120 + 30 * $x - 10 * $y} pushout] \
    [table_lines {D CLK hold_rising rise_constraint} {-50 + 20 * $x + 40 * $y * $y} pushout] \
    [table_lines {D CLK hold_rising fall_constraint} {-60 + 40 * $x * $x + 20 * $y} pushout]]

test grids-command-limit-zero {a limit of 0 fails} -body {
    whetau::grids::command [list -report [report limit.txt $command_lines] -limit 0]
} -returnCodes error -match glob -result {*-limit must be a number of ps above 0 and below the off-grid bound, got '0'*}

test grids-command-limit-bound {a limit at the 3 ps bound fails} -body {
    whetau::grids::command [list -report [report limit.txt $command_lines] -limit 3]
} -returnCodes error -match glob -result {*-limit must be a number of ps above 0 and below the off-grid bound, got '3'*}

test grids-command-limit-text {a limit that is not a number fails} -body {
    whetau::grids::command [list -report [report limit.txt $command_lines] -limit x]
} -returnCodes error -match glob -result {*-limit must be a number of ps*got 'x'*}

test grids-command-no-report {a run without -report fails saying that it is missing} -body {
    whetau::grids::command {-limit 2}
} -returnCodes error -match glob -result {grids: -report is missing (the reports of characterise runs on the candidate grid)}

test grids-command-report-garbled {a -report that is not a list fails} -body {
    whetau::grids::command {-report "\{a"}
} -returnCodes error -result "grids: -report is not a Tcl list: \{a"

test grids-command-no-kit-value {a table of a committed run that leaves out a kit value fails with its line} -body {
    refused no_kit_value [concat [head_with_points 138] \
        [table_lines {D CLK setup_rising rise_constraint} {100 + 20 * $x + 10 * $y} pushout $six {0.01 0.255 0.83 1.17 1.5}] \
        [lrange $command_lines 3 end]]
} -match glob -result {1 0: *no_kit_value.report line 4: sky130_fd_sc_hd__dfxtp_2 'D CLK setup_rising rise_constraint' index_2 {0.01 0.255 0.83 1.17 1.5} leaves out a kit value of {0.01 0.5 1.5}}

test grids-command-kit-table {a kit table outside the cell table fails with its line and writes nothing} -body {
    refused recovery [concat $report_head $command_lines \
        [list "sky130_fd_sc_hd__dfrtp_4 RESET_B CLK recovery_rising rise_constraint index ns: $kit | $kit"]]
} -match glob -result {1 0: *recovery.report line 16: sky130_fd_sc_hd__dfrtp_4 has no constraint table 'RESET_B CLK recovery_rising rise_constraint' in the cell table}

test grids-command-denser {a table in two reports is taken from the run with more points of it, in both orders} -setup {
    set out [makeFile {} denser.grids]
} -body {
    set sparse [concat [head_with_points 36] \
        [table_lines {D CLK setup_rising rise_constraint} {100 + 20 * $x + 10 * $y} pushout $kit $kit] \
        [table_lines {D CLK setup_rising fall_constraint} {120 + 30 * $x - 10 * $y} pushout $kit $kit] \
        [table_lines {D CLK hold_rising rise_constraint} {-50 + 20 * $x + 40 * $y * $y} pushout $kit $kit] \
        [table_lines {D CLK hold_rising fall_constraint} {-60 + 40 * $x * $x + 20 * $y} pushout $kit $kit]]
    set dense [concat $report_head $command_lines]
    set found {}
    foreach order [list [list sparse.txt $sparse dense.txt $dense] [list dense.txt $dense sparse.txt $sparse]] {
        set reports {}
        foreach {name lines} $order {
            lappend reports [makeFile [join $lines \n] $name]
        }
        whetau::grids::command [list -report $reports -out $out -limit 2.5]
        lappend found [lsort -unique [regexp -all -inline {from run \d \(\d+ points there} [whetau::read_file $out]]]
    }
    set found
} -cleanup {
    removeFile denser.grids
} -result {{{from run 2 (36 points there}} {{from run 1 (36 points there}}}

test grids-command-split {a split outside 1 to 8 fails} -body {
    whetau::grids::command [list -report [report split.txt $command_lines] -split 9]
} -returnCodes error -match glob -result {*-split must be a whole number from 1 to 8, got '9'*}

test grids-command-run {the chosen grids are written, read back and keep the kit's values} -setup {
    set out [makeFile {} chosen.grids]
} -body {
    lassign [whetau::grids::command [list -report [report dfxtp_2.txt $command_lines] -limit 2.5 -out $out]] \
        path tables points dense whole
    set read [whetau::grids::read $out]
    set kept {}
    set grids {}
    foreach key $constraint_keys {
        set table [dict get $read $cell $key]
        lappend kept [whetau::grids::keeps_kit $kit [dict get $table index_1]] [whetau::grids::keeps_kit $kit [dict get $table index_2]]
        lappend grids [list [dict get $table index_1] [dict get $table index_2]]
    }
    set applied [whetau::grids::apply $kit_grids $cell committed $out]
    lassign $grids setup_rise setup_fall hold_rise hold_fall
    list [expr {$path eq $out}] $tables $dense $whole [lsort [dict keys $read]] [lsort -unique $kept] \
        $setup_rise $setup_fall [lindex $hold_rise 0] [expr {[llength [lindex $hold_rise 1]] > 3}] \
        [expr {[llength [lindex $hold_fall 0]] > 3}] [lindex $hold_fall 1] \
        [expr {[dict get $applied {D CLK hold_rising rise_constraint} index_2] eq [lindex $hold_rise 1]}]
} -cleanup {
    removeFile chosen.grids
} -result [list 1 4 144 32 [lsort [whetau::cells::names]] 1 [list $kit $kit] [list $kit $kit] $kit 1 1 $kit 1]

test grids-command-whole {a table the run did not cover keeps the whole candidate grid} -setup {
    set out [makeFile {} whole.grids]
} -body {
    whetau::grids::command [list -report [report dfxtp_2.txt $command_lines] -limit 2.5 -out $out]
    set table [dict get [whetau::grids::read $out] sky130_fd_sc_hd__dlxtp_1 {D GATE setup_falling rise_constraint}]
    list [dict get $table index_1] [dict get $table index_2]
} -cleanup {
    removeFile whole.grids
} -result [list $whetau::grids::candidates $whetau::grids::candidates]

# THE CANDIDATE RUN
# tests/cases/grids-candidates.report is the report of the candidate run of the sample cells at
# fb2c819, cut to its head and its index and value lines: twelve tables on the nine values of
# the candidate grid, 972 points. The faults below are made from it.
set case_lines [split [string trimright [whetau::read_file [file join [file dirname [file normalize [info script]]] \
    cases grids-candidates.report]] \n] \n]
set first_index 13      ;# the line of the first table's index, dfxtp_2 D CLK setup_rising rise_constraint

# the case's lines with the count of its constraint points line replaced
proc with_points {lines count} {
    lmap line $lines {regsub {^constraint points: \d+} $line "constraint points: $count"}
}

# the case's tables cut to the kit's values, the places 0, 5 and 8 of the nine
proc kit_cut {lines} {
    lmap line $lines {
        if {![regexp {^(.* (index ns|pushout|disturbance): )(.*)$} $line -> name what text]} {
            set line
        } else {
            set parts [lmap part [split $text |] {string trim $part}]
            if {$what eq "index ns"} {
                set kept [lmap part $parts {lmap i {0 5 8} {lindex $part $i}}]
            } else {
                set kept [lmap i {0 5 8} {lmap j {0 5 8} {lindex [lindex $parts $i] $j}}]
            }
            string cat $name [join [lmap part $kept {join $part " "}] " | "]
        }
    }
}

test grids-run-case {the candidate run's report is taken with every table and its kit grid} -body {
    set found [whetau::grids::run_tables [makeFile [join $case_lines \n] case.report] tt_025C_1v80]
    set table [dict get $found tables [list $cell {D CLK setup_rising rise_constraint}]]
    list [dict size [dict get $found tables]] [dict get $found points] [dict get $table kit index_2] \
        [llength [dict get $table index_1]] [lindex [dict get $table rows] 0 0]
} -result {12 972 {0.01 0.5 1.5} 9 72.80}

test grids-command-cut {a report cut at a table boundary, with its count mended, fails naming the table} -body {
    refused cut [with_points [lrange $case_lines 0 end-2] 891]
} -match glob -result {1 0: *cut.report has no table sky130_fd_sc_hd__dlclkp_2 GATE CLK hold_rising fall_constraint, which its command names}

test grids-command-points-over {a constraint points line one above the tables' count fails} -body {
    refused over [with_points $case_lines 973]
} -match glob -result {1 0: *over.report has 972 points in its tables, where its constraint points line gives 973}

test grids-command-points-under {a constraint points line one below the tables' count fails} -body {
    refused under [with_points $case_lines 971]
} -match glob -result {1 0: *under.report has 972 points in its tables, where its constraint points line gives 971}

test grids-command-no-points {a report without its constraint points line fails} -body {
    refused no_points [lsearch -all -inline -not -glob $case_lines {constraint points:*}]
} -match glob -result {1 0: *no_points.report has no constraint points line to count its tables against}

test grids-command-kit-grid {a candidates run whose tables hold only the kit's values fails with the line} -body {
    refused kit_grid [with_points [kit_cut $case_lines] 108]
} -match glob -result "1 0: *kit_grid.report line $first_index: sky130_fd_sc_hd__dfxtp_2 'D CLK setup_rising rise_constraint' index_1 {0.01 0.5 1.5} is not the candidates grid {0.01 0.040625 0.07125 0.1325 0.255 0.5 0.83 1.17 1.5} of the command"

test grids-run-kit-grid {the same tables are taken from a kit run and from a committed run} -body {
    set lines [with_points [kit_cut $case_lines] 108]
    lmap grids {{ -grids kit} {}} {
        set head [string map [list { -grids candidates} $grids] [lindex $lines 0]]
        set found [whetau::grids::run_tables [makeFile [join [lreplace $lines 0 0 $head] \n] kit_run.report] tt_025C_1v80]
        list [regexp -- {-grids \S+} $head mode] [dict size [dict get $found tables]]
    }
} -result {{1 12} {0 12}}

test grids-command-candidate-off {an index value just off the candidate grid fails} -body {
    set line [lindex $case_lines $first_index-1]
    refused value_off [lreplace $case_lines $first_index-1 $first_index-1 [string map {" | 0.01 0.040625 " " | 0.01 0.0406 "} $line]]
} -match glob -result "1 0: *value_off.report line $first_index: sky130_fd_sc_hd__dfxtp_2 'D CLK setup_rising rise_constraint' index_2 {0.01 0.0406 0.07125 *} is not the candidates grid *"

test grids-command-other-cell {a table of a cell the command does not name fails with its line} -body {
    set lines [lrange $case_lines $first_index-1 $first_index]
    set other [lmap line $lines {string map {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfrtp_4} $line}]
    refused other_cell [with_points [concat $case_lines $other] [expr {972 + 81}]]
} -match glob -result "1 0: *other_cell.report line [expr {[llength $case_lines] + 1}]: sky130_fd_sc_hd__dfrtp_4 is not among the cells of the command"

test grids-command-corner {a run at another corner fails} -body {
    refused corner [lmap line $case_lines {string map {tt_025C_1v80 ss_100C_1v60} $line}]
} -match glob -result {1 0: *corner.report is a run at ss_100C_1v60, not at the -corner tt_025C_1v80}

test grids-command-unknown-cell {a command naming a cell outside the cell table fails} -body {
    refused command_cell [lreplace $case_lines 0 0 [string map {dlclkp_2 nokit_1} [lindex $case_lines 0]]]
} -match glob -result {1 0: *command_cell.report: the command names cell 'nokit_1', which is not in the cell table}

test grids-command-not-characterise {a report whose command is not a characterise run fails} -body {
    refused release [lreplace $case_lines 0 0 "command: bin/whetau release -corners tt_025C_1v80"]
} -match glob -result {1 0: *release.report: the command 'bin/whetau release -corners tt_025C_1v80' is not a characterise run with options in pairs}

cleanupTests
