# Constraint grids. Each constraint table keeps the kit's index values per axis and gains points
# where the off-grid check needs them. The grid of every table is chosen from a run on the
# candidate grid (whetau grids) and committed beside the cell table, so every run builds the same
# grids. index_1 is the related pin's slew and index_2 the constrained pin's, in ns, as in the
# kit's constraint templates.
namespace eval whetau::grids {
    variable candidates {0.01 0.040625 0.07125 0.1325 0.255 0.5 0.83 1.17 1.5}
    variable modes {committed kit candidates}
    variable memo {}
}

proc whetau::grids::path {} {
    return [file join [whetau::root] cells sky130_fd_sc_hd.grids]
}

# an index list: numbers, at least two, rising
proc whetau::grids::check_index {values where} {
    if {[catch {llength $values} count] || $count < 2} {
        whetau::fail "$where: an index needs at least two values, got '$values'"
    }
    set last ""
    foreach value $values {
        if {![whetau::is_number $value] || $value <= 0} {
            whetau::fail "$where: index value '$value' is not a positive number"
        }
        if {$last ne "" && $value <= $last} {
            whetau::fail "$where: index values must rise, got '$values'"
        }
        set last $value
    }
    return [lmap value $values {expr {double($value)}}]
}

# The committed file: comment lines, and lines of five list items
#   grid CELL {PIN RELATED TIMING_TYPE EDGE} {INDEX_1} {INDEX_2}
# Returns {CELL {KEY {index_1 .. index_2 ..}} ...}.
proc whetau::grids::read {path} {
    if {![file readable $path]} {
        whetau::fail "grids: $path cannot be read; the committed grids are made by whetau grids"
    }
    set out {}
    set number 0
    foreach line [split [whetau::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        set where "grids: $path line $number"
        if {[catch {llength $text} count] || $count != 5 || [lindex $text 0] ne "grid"} {
            whetau::fail "$where: expected 'grid CELL {PIN RELATED TYPE EDGE} {INDEX_1} {INDEX_2}', got '$text'"
        }
        lassign $text - cell key index_1 index_2
        if {[llength $key] != 4 || [lindex $key 3] ni {rise_constraint fall_constraint}} {
            whetau::fail "$where: the table key must be {PIN RELATED TYPE rise_constraint|fall_constraint}, got '$key'"
        }
        if {[dict exists $out $cell $key]} {
            whetau::fail "$where: $cell '$key' is given twice"
        }
        dict set out $cell $key [dict create index_1 [check_index $index_1 $where] index_2 [check_index $index_2 $where]]
    }
    return $out
}

# every value of the kit's index is in the grid
proc whetau::grids::keeps_kit {kit grid} {
    foreach value $kit {
        if {[whetau::constraint::slot $grid $value] < 0} {
            return 0
        }
    }
    return 1
}

# the union of two index lists, rising
proc whetau::grids::union {a b} {
    set out {}
    foreach value [lsort -real [concat $a $b]] {
        if {![llength $out] || abs($value - [lindex $out end]) > 1e-9} {
            lappend out [expr {double($value)}]
        }
    }
    return $out
}

# The kit's grids of a cell with its constraint tables replaced by the mode's grids: kit (the
# kit's own), candidates (the kit's values with every candidate) or committed (the file's, which
# must name every constraint table of the cell and keep the kit's values).
proc whetau::grids::apply {grids cell mode {path ""}} {
    variable candidates
    variable modes
    if {$mode ni $modes} {
        whetau::fail "grids: unknown mode '$mode' (known: [join $modes {, }])"
    }
    if {$mode eq "kit"} {
        return $grids
    }
    if {$mode eq "committed"} {
        if {$path eq ""} {
            set path [whetau::grids::path]
        }
        set committed [whetau::grids::read $path]
    }
    foreach entry [whetau::cells::get $cell constraints] {
        foreach type [dict get $entry types] {
            foreach edge {rise_constraint fall_constraint} {
                set key [list [dict get $entry pin] [dict get $entry related] $type $edge]
                set kit [whetau::header::table $grids $cell $key]
                if {$mode eq "candidates"} {
                    foreach axis {index_1 index_2} {
                        dict set kit $axis [whetau::grids::union [dict get $kit $axis] $candidates]
                    }
                } else {
                    if {![dict exists $committed $cell $key]} {
                        whetau::fail "grids: $path has no grid for $cell '$key'; whetau grids makes it"
                    }
                    foreach axis {index_1 index_2} {
                        set values [dict get $committed $cell $key $axis]
                        if {![whetau::grids::keeps_kit [dict get $kit $axis] $values]} {
                            whetau::fail "grids: $path gives $cell '$key' $axis {$values}, which leaves out a kit value of {[dict get $kit $axis]}"
                        }
                        dict set kit $axis $values
                    }
                }
                dict set grids $key $kit
            }
        }
    }
    return $grids
}

# CHOOSING
# The run on the candidate grid (characterise -grids candidates) is read from its report: the
# index and the written values of every constraint table. Returns {command C commit M tables
# {{CELL KEY} {index_1 .. index_2 .. rows ..}}} with values in ps.
proc whetau::grids::report_tables {path} {
    if {![file readable $path]} {
        whetau::fail "grids: report $path cannot be read"
    }
    set out [dict create command "" commit "" tables {}]
    set number 0
    foreach line [split [whetau::read_file $path] \n] {
        incr number
        if {[regexp {^(command|commit): (.*)$} $line -> name value]} {
            dict set out $name $value
            continue
        }
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) (rise_constraint|fall_constraint) (index ns|pushout|disturbance): (.*)$} $line -> \
                cell pin related type edge what text]} {
            continue
        }
        set name [list $cell [list $pin $related $type $edge]]
        set rows {}
        foreach part [split $text |] {
            set row [string trim $part]
            foreach value $row {
                if {![whetau::is_number $value]} {
                    whetau::fail "grids: $path line $number: '$value' is not a number"
                }
            }
            lappend rows $row
        }
        if {$what eq "index ns"} {
            if {[llength $rows] != 2} {
                whetau::fail "grids: $path line $number: the index needs two axes, got '$text'"
            }
            dict set out tables $name index_1 [lindex $rows 0]
            dict set out tables $name index_2 [lindex $rows 1]
        } else {
            dict set out tables $name rows $rows
        }
    }
    if {[dict get $out command] eq "" || ![dict size [dict get $out tables]]} {
        whetau::fail "grids: $path is not a characterise report with constraint tables"
    }
    dict for {name table} [dict get $out tables] {
        foreach field {index_1 index_2 rows} {
            if {![dict exists $table $field]} {
                whetau::fail "grids: $path gives no $field for [join $name { }]"
            }
        }
        if {[llength [dict get $table rows]] != [llength [dict get $table index_1]]} {
            whetau::fail "grids: $path: [join $name { }] has [llength [dict get $table rows]] rows for [llength [dict get $table index_1]] index_1 values"
        }
        foreach row [dict get $table rows] {
            if {[llength $row] != [llength [dict get $table index_2]]} {
                whetau::fail "grids: $path: [join $name { }] has a row of [llength $row] values for [llength [dict get $table index_2]] index_2 values"
            }
        }
    }
    return $out
}

# every subset of an index that keeps the kit's values, fewest values first
proc whetau::grids::subsets {index kit} {
    set optional {}
    foreach value $index {
        if {![whetau::grids::keeps_kit [list $value] $kit]} {
            lappend optional $value
        }
    }
    set out {}
    for {set mask 0} {$mask < (1 << [llength $optional])} {incr mask} {
        set kept $kit
        for {set i 0} {$i < [llength $optional]} {incr i} {
            if {$mask & (1 << $i)} {
                lappend kept [lindex $optional $i]
            }
        }
        lappend out [whetau::grids::union $kept {}]
    }
    return [lsort -command {::apply {{a b} {expr {[llength $a] - [llength $b]}}}} $out]
}

# The largest |error| of bilinear lookup on the sub-grid against the table's own values at
# every point the sub-grid leaves out, as {error x y}.
proc whetau::grids::estimate {index_1 index_2 rows sub_1 sub_2} {
    set picked {}
    foreach x $sub_1 {
        set i [whetau::constraint::slot $index_1 $x]
        if {$i < 0} {
            whetau::fail "grids: $x is not a value of index_1 {$index_1}"
        }
        set row {}
        foreach y $sub_2 {
            set j [whetau::constraint::slot $index_2 $y]
            if {$j < 0} {
                whetau::fail "grids: $y is not a value of index_2 {$index_2}"
            }
            lappend row [lindex $rows $i $j]
        }
        lappend picked $row
    }
    set worst [list 0.0 [lindex $index_1 0] [lindex $index_2 0]]
    foreach x $index_1 row $rows {
        foreach y $index_2 value $row {
            set error [expr {[whetau::offgrid::lookup $sub_1 $sub_2 $picked $x $y] - $value}]
            if {abs($error) > abs([lindex $worst 0])} {
                set worst [list $error $x $y]
            }
        }
    }
    return $worst
}

# The smallest grid of a table, in points, whose estimate is within limit (ps), the smaller
# estimate among grids of the same size, and the whole candidate grid where none is: {index_1
# index_2 {error x y}}.
proc whetau::grids::choose {index_1 index_2 rows kit_1 kit_2 limit} {
    set pairs {}
    foreach sub_1 [whetau::grids::subsets $index_1 $kit_1] {
        foreach sub_2 [whetau::grids::subsets $index_2 $kit_2] {
            lappend pairs [list [expr {[llength $sub_1] * [llength $sub_2]}] $sub_1 $sub_2]
        }
    }
    set best {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair size sub_1 sub_2
        if {[llength $best] && $size > [lindex $best 0]} break
        set estimate [whetau::grids::estimate $index_1 $index_2 $rows $sub_1 $sub_2]
        if {abs([lindex $estimate 0]) > $limit} continue
        if {![llength $best] || abs([lindex $estimate 0]) < abs([lindex $best 3 0])} {
            set best [list $size $sub_1 $sub_2 $estimate]
        }
    }
    if {![llength $best]} {
        return [list $index_1 $index_2 [list 0.0 [lindex $index_1 0] [lindex $index_2 0]]]
    }
    return [lrange $best 1 3]
}

# whetau grids: the committed grids file from the report of a run on the candidate grid
proc whetau::grids::command {arguments} {
    set options [whetau::parse_options grids [dict create -report "" -limit 1.5 -out [whetau::grids::path] -corner tt_025C_1v80] $arguments]
    if {[dict get $options -report] eq ""} {
        whetau::fail "grids: -report names the report of a characterise run with -grids candidates"
    }
    set limit [dict get $options -limit]
    if {![whetau::is_number $limit] || $limit <= 0 || $limit >= $whetau::offgrid::bound * 1e12} {
        whetau::fail "grids: -limit must be a number of ps above 0 and below the off-grid bound, got '$limit'"
    }
    set found [whetau::grids::report_tables [dict get $options -report]]
    if {![string match "*-grids candidates*" [dict get $found command]]} {
        whetau::fail "grids: [dict get $options -report] is not from a run with -grids candidates: [dict get $found command]"
    }
    set kitlib [whetau::corner::kit_liberty [dict get $options -corner]]
    set lines [list \
        "# Constraint grids of the cell table, one line a table, index values in ns:" \
        "#   grid CELL {PIN RELATED TIMING_TYPE EDGE} {INDEX_1} {INDEX_2}" \
        "# index_1 is the related pin's slew and index_2 the constrained pin's." \
        "# Generated by: tclsh bin/whetau grids -report REPORT -limit $limit (lib/whetau/grids.tcl); do not edit." \
        "# Chosen from the report of: [dict get $found command]" \
        "# at commit [dict get $found commit]. Each table has the fewest points that keep the kit's index" \
        "# values and whose bilinear lookup lies within $limit ps of every value of that run which it" \
        "# leaves out. The estimate line gives that largest error and its point. The off-grid check" \
        "# (lib/whetau/offgrid.tcl) judges the written tables against direct searches." \
        ""]
    set points 0
    set dense 0
    dict for {name table} [dict get $found tables] {
        lassign $name cell key
        set kit [whetau::header::table [whetau::header::grids $kitlib $cell] $cell $key]
        set rows [dict get $table rows]
        lassign [whetau::grids::choose [dict get $table index_1] [dict get $table index_2] $rows \
            [dict get $kit index_1] [dict get $kit index_2] $limit] index_1 index_2 estimate
        lassign $estimate error x y
        if {abs($error) < 0.005} {
            set error 0.0
        }
        incr points [expr {[llength $index_1] * [llength $index_2]}]
        incr dense [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
        lappend lines [format "# estimate %+.2f ps at (%g, %g) ns, %d of %d points" $error $x $y \
            [expr {[llength $index_1] * [llength $index_2]}] [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]]
        lappend lines [list grid $cell $key $index_1 $index_2]
    }

    # tables of the cell table that the run did not cover
    variable candidates
    set whole 0
    foreach cell [whetau::cells::names] {
        set grids [whetau::grids::apply [whetau::header::grids $kitlib $cell] $cell candidates]
        foreach entry [whetau::cells::get $cell constraints] {
            foreach type [dict get $entry types] {
                foreach edge {rise_constraint fall_constraint} {
                    set key [list [dict get $entry pin] [dict get $entry related] $type $edge]
                    if {[dict exists $found tables [list $cell $key]]} continue
                    set grid [whetau::header::table $grids $cell $key]
                    if {!$whole} {
                        lappend lines "" "# The tables below were not in that run, so they keep the whole candidate grid."
                    }
                    lappend lines [list grid $cell $key [dict get $grid index_1] [dict get $grid index_2]]
                    incr whole
                }
            }
        }
    }
    whetau::write_atomic [dict get $options -out] "[join $lines \n]\n"
    return [list [dict get $options -out] [dict size [dict get $found tables]] $points $dense $whole]
}
