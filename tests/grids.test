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
} -result {sky130_fd_sc_hd__dfxtp_2 {{D CLK setup_rising rise_constraint} {index_1 {0.01 0.5 1.5} index_2 {0.01 0.255 0.5 1.5}} {D CLK hold_rising fall_constraint} {index_1 {0.01 0.5 1.0 1.5} index_2 {0.01 0.5 1.5}}}}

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
} -returnCodes error -match glob -result {*gives sky130_fd_sc_hd__dfxtp_2 'D CLK hold_rising rise_constraint' index_2 {0.01 0.83 1.5}, which leaves out a kit value of {0.01 0.5 1.5}*}

test grids-apply-unknown-mode {an unknown mode fails listing the known ones} -body {
    whetau::grids::apply $kit_grids $cell nokit
} -returnCodes error -match glob -result {*unknown mode 'nokit' (known: committed, kit, candidates)*}

# SUBSETS
test grids-subsets {eight subsets of the six values keep the kit's, fewest first} -body {
    set subsets [whetau::grids::subsets $six $kit]
    list [llength $subsets] [llength [lsort -unique $subsets]] [lmap subset $subsets {llength $subset}] \
        [lmap subset $subsets {whetau::grids::keeps_kit $kit $subset}] [lindex $subsets 0] [lindex $subsets end]
} -result [list 8 8 {3 4 4 4 5 5 5 6} {1 1 1 1 1 1 1 1} $kit $six]

# ESTIMATE
# On f = 2x + y^2, lookup is exact along x, and along y the chord from a to b lies above f by
# (y - a)(b - y). On index_2 {1 5} that is 4 at y = 3; on {1 3 5} it is 1 at y = 2 and y = 4. Of
# equal errors the first point is kept, which is the one at x = 1.
set estimate_1 {1.0 2.0 3.0}
set estimate_2 {1.0 2.0 3.0 4.0 5.0}
set estimate_rows [lmap x $estimate_1 {lmap y $estimate_2 {expr {2 * $x + $y * $y}}}]

test grids-estimate-wide {a sub-grid of index_2 {1 5} misses by 4 at y = 3} -body {
    whetau::grids::estimate $estimate_1 $estimate_2 $estimate_rows $estimate_1 {1.0 5.0}
} -result {4.0 1.0 3.0}

test grids-estimate-both {dropping x = 2 costs nothing and index_2 {1 3 5} misses by 1 at y = 2} -body {
    whetau::grids::estimate $estimate_1 $estimate_2 $estimate_rows {1.0 3.0} {1.0 3.0 5.0}
} -result {1.0 1.0 2.0}

test grids-estimate-whole {the whole grid has no error} -body {
    whetau::grids::estimate $estimate_1 $estimate_2 $estimate_rows $estimate_1 $estimate_2
} -result {0.0 1.0 1.0}

test grids-estimate-not-in-index {a sub-grid value that is not in the index fails} -body {
    whetau::grids::estimate $estimate_1 $estimate_2 $estimate_rows {1.0 2.5 3.0} $estimate_2
} -returnCodes error -match glob -result {*2.5 is not a value of index_1 {1.0 2.0 3.0}*}

# CHOOSE
# With 40 y^2 ps along index_2 the kit grid misses by 40 * (y - a)(b - y):
#   y = 0.255 on [0.01, 0.5]:          40 * 0.245 * 0.245 = 2.401
#   y = 0.83 or 1.17 on [0.5, 1.5]:    40 * 0.33 * 0.67 = 8.844
#   one of 0.83 and 1.17 added:        40 * 0.34 * 0.33 = 4.488
# so at 2.5 ps the grid takes 0.83 and 1.17 and leaves out 0.255, and below 2.401 ps it takes all six.
proc choose {rows limit} {
    lassign [whetau::grids::choose $::six $::six $rows $::kit $::kit $limit] index_1 index_2 estimate
    lassign $estimate error x y
    list $index_1 $index_2 [format %.3f $error]
}

test grids-choose-plane {a plane needs only the kit's values} -body {
    lrange [choose [rows_of {100 + 20 * $x + 10 * $y}] 0.5] 0 1
} -result [list $kit $kit]

test grids-choose-index-2 {curvature along index_2 adds points on index_2 only} -body {
    set chosen [whetau::grids::choose $six $six [rows_of {100 + 20 * $x + 40 * $y * $y}] $kit $kit 2.5]
    list {*}[lrange $chosen 0 1] [format %.3f [lindex $chosen 2 0]] [lindex $chosen 2 2]
} -result [list $kit $five 2.401 0.255]

test grids-choose-index-1 {curvature along index_1 adds points on index_1 only} -body {
    set chosen [whetau::grids::choose $six $six [rows_of {100 + 40 * $x * $x + 20 * $y}] $kit $kit 2.5]
    list {*}[lrange $chosen 0 1] [format %.3f [lindex $chosen 2 0]] [lindex $chosen 2 1]
} -result [list $five $kit 2.401 0.255]

test grids-choose-above {a limit just above 2.401 ps keeps the five-value grid} -body {
    lrange [choose [rows_of {100 + 20 * $x + 40 * $y * $y}] 2.402] 0 1
} -result [list $kit $five]

test grids-choose-below {a limit just below 2.401 ps takes all six values} -body {
    lrange [choose [rows_of {100 + 20 * $x + 40 * $y * $y}] 2.400] 0 1
} -result [list $kit $six]

test grids-choose-none {with no sub-grid within the limit the whole grid comes back} -body {
    choose [rows_of {100 + 40 * $x * $x + 40 * $y * $y}] 0
} -result [list $six $six 0.000]

# REPORT TABLES
set report_head {
    "command: bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -grids candidates"
    "commit: 0123456789ab"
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
} -result [list {bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -grids candidates} 0123456789ab \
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
} -returnCodes error -match glob -result {*garbled.txt line 4: '5.0x' is not a number*}

test grids-report-no-index {a table with no index line fails} -body {
    whetau::grids::report_tables [report no_index.txt [list \
        "$setup_rise pushout: 1.00 2.00 3.00 | 4.00 5.00 6.00 | 7.00 8.00 9.00"]]
} -returnCodes error -match glob -result {*gives no index_1 for sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint*}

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
# for hold fall. At -limit 2.5 these take 9, 9, 15 and 15 of 36 points (see CHOOSE above).
proc table_lines {key function criterion} {
    set name "$::cell [join $key { }]"
    set rows [lmap row [rows_of $function] {join [lmap value $row {format %.2f $value}] " "}]
    list "$name index ns: $::six | $::six" "$name $criterion: [join $rows { | }]" \
        "$name passfail: [join $rows { | }]"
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

test grids-command-no-report {a run without -report fails} -body {
    whetau::grids::command {-limit 2}
} -returnCodes error -match glob -result {*-report names the report of a characterise run with -grids candidates*}

test grids-command-not-candidates {a report of a run without -grids candidates fails} -body {
    whetau::grids::command [list -report [report kit_run.txt $command_lines \
        [list "command: bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2" "commit: 0123456789ab"]]]
} -returnCodes error -match glob -result {*kit_run.txt is not from a run with -grids candidates: bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2*}

test grids-command-run {the chosen grids are written, read back and keep the kit's values} -setup {
    set out [makeFile {} chosen.grids]
} -body {
    lassign [whetau::grids::command [list -report [report candidates.txt $command_lines] -limit 2.5 -out $out]] \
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
    list [expr {$path eq $out}] $tables $points $dense $whole [lsort [dict keys $read]] [lsort -unique $kept] \
        [expr {$grids eq [list [list $kit $kit] [list $kit $kit] [list $kit $five] [list $five $kit]]}] \
        [dict get $applied {D CLK hold_rising rise_constraint} index_2]
} -cleanup {
    removeFile chosen.grids
} -result [list 1 4 48 144 32 [lsort [whetau::cells::names]] 1 1 $five]

test grids-command-whole {a table the run did not cover keeps the whole candidate grid} -setup {
    set out [makeFile {} whole.grids]
} -body {
    whetau::grids::command [list -report [report candidates.txt $command_lines] -limit 2.5 -out $out]
    set table [dict get [whetau::grids::read $out] sky130_fd_sc_hd__dlxtp_1 {D GATE setup_falling rise_constraint}]
    list [dict get $table index_1] [dict get $table index_2]
} -cleanup {
    removeFile whole.grids
} -result [list $whetau::grids::candidates $whetau::grids::candidates]

cleanupTests
