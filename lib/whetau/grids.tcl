# Constraint grids. Each constraint table keeps the kit's index values per axis and gains points
# where the off-grid check needs them. The grid of every table is chosen from a run on the
# candidate grid (whetau grids) and committed beside the cell table, so every run builds the same
# grids. index_1 is the related pin's slew and index_2 the constrained pin's, in ns, as in the
# kit's constraint templates.
namespace eval whetau::grids {
    variable candidates {0.01 0.040625 0.07125 0.1325 0.255 0.5 0.83 1.17 1.5}
    variable modes {committed kit candidates}
    variable subset_limit 6     ;# values beside the kit's on an axis, for the search of all subsets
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
# naming a constraint table of the cell table. Returns {CELL {KEY {index_1 .. index_2 .. line N}} ...}.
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
        if {$cell ni [whetau::cells::names]} {
            whetau::fail "$where: $cell is not in the cell table"
        }
        if {$key ni [whetau::cells::constraint_keys $cell]} {
            whetau::fail "$where: $cell has no constraint table '$key' in the cell table"
        }
        if {[dict exists $out $cell $key]} {
            whetau::fail "$where: $cell '$key' is given twice"
        }
        dict set out $cell $key [dict create index_1 [check_index $index_1 $where] index_2 [check_index $index_2 $where] \
            line $number]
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
    foreach key [whetau::cells::constraint_keys $cell] {
        set kit [whetau::header::table $grids $cell $key]
        if {$mode eq "candidates"} {
            foreach axis {index_1 index_2} {
                dict set kit $axis [whetau::grids::union [dict get $kit $axis] $candidates]
            }
        } else {
            if {![dict exists $committed $cell $key]} {
                whetau::fail "grids: $path has no grid for $cell '$key'; whetau grids makes it"
            }
            set where "grids: $path line [dict get $committed $cell $key line]"
            foreach axis {index_1 index_2} {
                set values [dict get $committed $cell $key $axis]
                if {![whetau::grids::keeps_kit [dict get $kit $axis] $values]} {
                    whetau::fail "$where gives $cell '$key' $axis {$values}, which leaves out a kit value of {[dict get $kit $axis]}"
                }
                dict set kit $axis $values
            }
        }
        dict set grids $key $kit
    }
    return $grids
}

# CHOOSING
# A run whose constraint tables hold the kit's index values (the candidate grid, or a release on
# it) is read from its report: per table the index, the written values and, where the pin is
# searched under several side states, each side state's own table. Every table must be a
# constraint table of the cell table, with the side states the cell table gives it. Returns
# {command C commit M points N tables {{CELL KEY} {index_1 .. index_2 .. rows .. sides {ROWS ..}}}
# lines {{CELL KEY} LINE}} with values in ps, points from the constraint points line ("" without
# one) and the line of each table's index.
proc whetau::grids::report_tables {path} {
    if {![file readable $path]} {
        whetau::fail "grids: report $path cannot be read"
    }
    set out [dict create command "" commit "" points "" tables {} lines {}]
    set number 0
    foreach line [split [whetau::read_file $path] \n] {
        incr number
        if {[regexp {^(command|commit): (.*)$} $line -> name value]} {
            dict set out $name $value
            continue
        }
        if {[regexp {^constraint points: (.*)$} $line -> text]} {
            if {![regexp {^(\d+)(,|$)} $text -> count]} {
                whetau::fail "grids: $path line $number: '$text' does not start with a count of constraint points"
            }
            dict set out points $count
            continue
        }
        set side ""
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) (rise_constraint|fall_constraint) (index ns|pushout|disturbance): (.*)$} $line -> \
                cell pin related type edge what text]
            && ![regexp {^(\S+) (\S+) (\S+) (\S+) (rise_constraint|fall_constraint) side (\d+) \([^)]*\) (pushout|disturbance): (.*)$} $line -> \
                cell pin related type edge side what text]} {
            continue
        }
        set key [list $pin $related $type $edge]
        if {$cell ni [whetau::cells::names]} {
            whetau::fail "grids: $path line $number: $cell is not in the cell table"
        }
        if {$key ni [whetau::cells::constraint_keys $cell]} {
            whetau::fail "grids: $path line $number: $cell has no constraint table '$key' in the cell table"
        }
        set name [list $cell $key]
        set rows {}
        foreach part [split $text |] {
            set row [string trim $part]
            if {[catch {llength $row}]} {
                whetau::fail "grids: $path line $number: '$row' is not a list of numbers"
            }
            foreach value $row {
                if {![whetau::is_number $value]} {
                    whetau::fail "grids: $path line $number: '$value' is not a number"
                }
            }
            lappend rows $row
        }
        if {$side ne ""} {
            if {[dict exists $out tables $name sides $side]} {
                whetau::fail "grids: $path line $number: side state $side of [join $name { }] is given twice"
            }
            dict set out tables $name sides $side $rows
            continue
        }
        if {[dict exists $out tables $name [expr {$what eq "index ns" ? "index_1" : "rows"}]]} {
            whetau::fail "grids: $path line $number: the $what line of [join $name { }] is given twice"
        }
        if {$what eq "index ns"} {
            if {[llength $rows] != 2} {
                whetau::fail "grids: $path line $number: the index needs two axes, got '$text'"
            }
            dict set out tables $name index_1 [lindex $rows 0]
            dict set out tables $name index_2 [lindex $rows 1]
            dict set out lines $name $number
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
        set shapes [list [dict get $table rows]]
        set count [llength [dict get [whetau::cells::constraint_tables [lindex $name 0]] [lindex $name 1] sides]]
        set sides [expr {[dict exists $table sides] ? [dict get $table sides] : {}}]
        set given [lsort -integer [dict keys $sides]]
        set expected {}
        for {set i 0} {$i < $count} {incr i} {
            lappend expected $i
        }
        if {$count > 1 && $given ne $expected} {
            whetau::fail "grids: $path gives side states {$given} of [join $name { }], where the cell table has 0 to [expr {$count - 1}]"
        }
        if {$count == 1 && [llength $given]} {
            whetau::fail "grids: $path gives side states {$given} of [join $name { }], which the cell table searches under one side state"
        }
        if {[llength $given]} {
            set ordered [lmap i $given {dict get $sides $i}]
            dict set out tables $name sides $ordered
            lappend shapes {*}$ordered
        }
        foreach rows $shapes {
            if {[llength $rows] != [llength [dict get $table index_1]]} {
                whetau::fail "grids: $path: [join $name { }] has [llength $rows] rows for [llength [dict get $table index_1]] index_1 values"
            }
            foreach row $rows {
                if {[llength $row] != [llength [dict get $table index_2]]} {
                    whetau::fail "grids: $path: [join $name { }] has a row of [llength $row] values for [llength [dict get $table index_2]] index_2 values"
                }
            }
        }
    }
    return $out
}

# two index lists of the same values
proc whetau::grids::same {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-9} {
            return 0
        }
    }
    return 1
}

# The tables of a report, checked against its own command: the corner, every constraint table of
# each cell the command names, the count of its constraint points line and the index values of
# the -grids mode. A kit or candidates run must hold exactly that mode's grid. A committed run
# must keep the kit's values, since the committed file of its commit is not at hand. Returns the
# report as report_tables does, each table with its kit grid (kit).
proc whetau::grids::run_tables {path corner} {
    variable modes
    set found [whetau::grids::report_tables $path]
    set command [dict get $found command]
    if {[catch {llength $command} count] || $count % 2 || [lrange $command 0 1] ne {bin/whetau characterise}} {
        whetau::fail "grids: $path: the command '$command' is not a characterise run with options in pairs"
    }
    set options [dict merge [dict create -corner [whetau::corner::default] -cells [whetau::cells::names] -grids committed] \
        [lrange $command 2 end]]
    if {[dict get $options -corner] ne $corner} {
        whetau::fail "grids: $path is a run at [dict get $options -corner], not at the -corner $corner"
    }
    set mode [dict get $options -grids]
    if {$mode ni $modes} {
        whetau::fail "grids: $path: the command's -grids '$mode' is not one of [join $modes {, }]"
    }
    set cells {}
    foreach name [dict get $options -cells] {
        if {[catch {whetau::cells::full $name} cell]} {
            whetau::fail "grids: $path: the command names cell '$name', which is not in the cell table"
        }
        lappend cells $cell
    }

    # every table of the command's cells, and no other
    set tables [dict get $found tables]
    dict for {name line} [dict get $found lines] {
        if {[lindex $name 0] ni $cells} {
            whetau::fail "grids: $path line $line: [lindex $name 0] is not among the cells of the command"
        }
    }
    set points 0
    foreach cell $cells {
        foreach key [whetau::cells::constraint_keys $cell] {
            if {![dict exists $tables [list $cell $key]]} {
                whetau::fail "grids: $path has no table $cell [join $key { }], which its command names"
            }
            set table [dict get $tables [list $cell $key]]
            incr points [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
        }
    }
    if {[dict get $found points] eq ""} {
        whetau::fail "grids: $path has no constraint points line to count its tables against"
    }
    if {$points != [dict get $found points]} {
        whetau::fail "grids: $path has $points points in its tables, where its constraint points line gives [dict get $found points]"
    }

    # the grid of the mode
    set kitlib [whetau::corner::kit_liberty $corner]
    foreach cell $cells {
        set kit_grids [whetau::header::grids $kitlib $cell]
        set run_grids [whetau::grids::apply $kit_grids $cell [expr {$mode eq "committed" ? "kit" : $mode}]]
        foreach key [whetau::cells::constraint_keys $cell] {
            set name [list $cell $key]
            set where "grids: $path line [dict get $found lines $name]"
            set kit [whetau::header::table $kit_grids $cell $key]
            foreach axis {index_1 index_2} {
                set values [dict get $tables $name $axis]
                set expected [dict get [whetau::header::table $run_grids $cell $key] $axis]
                if {$mode eq "committed"} {
                    if {![whetau::grids::keeps_kit $expected $values]} {
                        whetau::fail "$where: $cell '$key' $axis {$values} leaves out a kit value of {$expected}"
                    }
                } elseif {![whetau::grids::same $values $expected]} {
                    whetau::fail "$where: $cell '$key' $axis {$values} is not the $mode grid {$expected} of the command"
                }
            }
            dict set tables $name kit $kit
        }
    }
    dict set found tables $tables
    return $found
}

# MODEL
# Between the values of the run the chooser needs each table's value, for its check's points and
# for values it may add. Each side state's table is smooth, so it is read by shape-preserving
# (Fritsch and Carlson) cubics, first along index_2 in each row and then along index_1, and the
# model of the written table is the larger value over the side states, as the table is. The
# crease where two side states cross is where their two smooth surfaces cross. At the run's own
# points the model is the run's value.

# slopes of the shape-preserving cubic through xs and ys, as scipy's PchipInterpolator takes them
proc whetau::grids::pchip_slopes {xs ys} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} {
        whetau::fail "grids: a cubic needs two or more points and one value a point, got '$xs' and '$ys'"
    }
    set h {}
    set d {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set step [expr {double([lindex $xs [expr {$k + 1}]] - [lindex $xs $k])}]
        if {$step <= 0} {
            whetau::fail "grids: the values of a cubic must rise, got '$xs'"
        }
        lappend h $step
        lappend d [expr {([lindex $ys [expr {$k + 1}]] - [lindex $ys $k]) / $step}]
    }
    if {$n == 2} {
        return [list [lindex $d 0] [lindex $d 0]]
    }
    set m [lrepeat $n 0.0]
    for {set k 1} {$k < $n - 1} {incr k} {
        set d0 [lindex $d [expr {$k - 1}]]
        set d1 [lindex $d $k]
        if {$d0 * $d1 <= 0} continue
        set h0 [lindex $h [expr {$k - 1}]]
        set h1 [lindex $h $k]
        set w1 [expr {2 * $h1 + $h0}]
        set w2 [expr {$h1 + 2 * $h0}]
        lset m $k [expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}]
    }
    foreach {k h0 h1 d0 d1} [list 0 [lindex $h 0] [lindex $h 1] [lindex $d 0] [lindex $d 1] \
            [expr {$n - 1}] [lindex $h end] [lindex $h end-1] [lindex $d end] [lindex $d end-1]] {
        set end [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
        if {$end * $d0 <= 0} {
            set end 0.0
        } elseif {$d0 * $d1 <= 0 && abs($end) > abs(3 * $d0)} {
            set end [expr {3 * $d0}]
        }
        lset m $k $end
    }
    return $m
}

# the cubic through xs and ys with slopes ms at x, inside [first x, last x]
proc whetau::grids::pchip_at {xs ys ms x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] - 1e-12 || $x > [lindex $xs end] + 1e-12} {
        whetau::fail "grids: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set k 0
    while {$k < $n - 2 && $x > [lindex $xs [expr {$k + 1}]]} {
        incr k
    }
    set x0 [lindex $xs $k]
    set step [expr {[lindex $xs [expr {$k + 1}]] - $x0}]
    set t [expr {($x - $x0) / $step}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys [expr {$k + 1}]]
    set m0 [lindex $ms $k]
    set m1 [lindex $ms [expr {$k + 1}]]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $step * $m0 \
        + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $step * $m1}]
}

# A model of a table: {index_1 .. index_2 .. sides {{rows slopes} ..}}, the slopes along index_2
# of each row of each side state. sides is a list of tables (one where the pin has one state).
proc whetau::grids::model {index_1 index_2 sides} {
    set out [dict create index_1 $index_1 index_2 $index_2 sides {}]
    foreach rows $sides {
        set slopes [lmap row $rows {whetau::grids::pchip_slopes $index_2 $row}]
        dict lappend out sides [list $rows $slopes]
    }
    return $out
}

# the model's value at (x, y), the larger over the side states
proc whetau::grids::model_at {model x y} {
    set index_1 [dict get $model index_1]
    set index_2 [dict get $model index_2]
    set best ""
    foreach side [dict get $model sides] {
        lassign $side rows slopes
        set column [lmap row $rows ms $slopes {whetau::grids::pchip_at $index_2 $row $ms $y}]
        set value [whetau::grids::pchip_at $index_1 $column [whetau::grids::pchip_slopes $index_1 $column] $x]
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    return $best
}

# The values the chooser may take on an axis: the run's values and the points that divide each of
# its intervals into split equal parts, to 6 significant digits.
proc whetau::grids::pool {index split} {
    set out {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        for {set k 0} {$k < $split} {incr k} {
            lappend out [expr {double([format %.6g [expr {$low + $k * ($high - $low) / double($split)}]])}]
        }
    }
    lappend out [expr {double([lindex $index end])}]
    return $out
}

# for each value, its interval in index and the weight of the interval's upper end: {i u} items
proc whetau::grids::weights {index values} {
    set out {}
    foreach value $values {
        lappend out {*}[whetau::offgrid::interval $index $value]
    }
    return $out
}

# JUDGING A GRID
# A grid (sub_1, sub_2, values taken from the pools) is judged by bilinear lookup of the model's
# values at its points, against the model at every point of the pools' lattice and at the middle
# of every cell of the grid, which holds the off-grid check's points. Returns {excess error x y
# xs ys}: the sum of squares of the amounts by which |error| passes limit, the error of largest
# size with its point, the first of equal ones (lattice rows by index_1, then the cell middles),
# and the points past limit.
proc whetau::grids::judge {state sub_1 sub_2 limit} {
    upvar 1 $state s
    set pool_1 [dict get $s pool_1]
    set pool_2 [dict get $s pool_2]
    set lattice [dict get $s lattice]
    set picked {}
    foreach x $sub_1 {
        set a [dict get $s slot_1 $x]
        lappend picked [lmap y $sub_2 {lindex $lattice $a [dict get $s slot_2 $y]}]
    }
    set errors {}
    set w2 [whetau::grids::weights $sub_2 $pool_2]
    foreach x $pool_1 row $lattice {i u} [whetau::grids::weights $sub_1 $pool_1] {
        set low [lindex $picked $i]
        set high [lindex $picked [expr {$i + 1}]]
        foreach y $pool_2 value $row {j v} $w2 {
            set j1 [expr {$j + 1}]
            lappend errors [expr {(1 - $u) * ((1 - $v) * [lindex $low $j] + $v * [lindex $low $j1]) \
                + $u * ((1 - $v) * [lindex $high $j] + $v * [lindex $high $j1]) - $value}] $x $y
        }
    }
    set mid_2 [whetau::offgrid::interval_midpoints $sub_2]
    foreach x [whetau::offgrid::interval_midpoints $sub_1] low [lrange $picked 0 end-1] high [lrange $picked 1 end] {
        foreach y $mid_2 q11 [lrange $low 0 end-1] q12 [lrange $low 1 end] q21 [lrange $high 0 end-1] q22 [lrange $high 1 end] {
            set key "$x $y"
            if {![dict exists $s memo $key]} {
                dict set s memo $key [whetau::grids::model_at [dict get $s model] $x $y]
            }
            lappend errors [expr {($q11 + $q12 + $q21 + $q22) / 4.0 - [dict get $s memo $key]}] $x $y
        }
    }
    set excess 0.0
    set xs {}
    set ys {}
    set worst [list 0.0 [lindex $pool_1 0] [lindex $pool_2 0]]
    foreach {error x y} $errors {
        if {abs($error) > $limit} {
            set excess [expr {$excess + (abs($error) - $limit) ** 2}]
            lappend xs $x
            lappend ys $y
        }
        if {abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $x $y]
        }
    }
    return [list $excess {*}$worst $xs $ys]
}

# The chooser's state of one table: the model, the pools and the model on their lattice.
proc whetau::grids::state {index_1 index_2 sides split} {
    set model [whetau::grids::model $index_1 $index_2 $sides]
    set pool_1 [whetau::grids::pool $index_1 $split]
    set pool_2 [whetau::grids::pool $index_2 $split]
    set lattice [lmap x $pool_1 {lmap y $pool_2 {whetau::grids::model_at $model $x $y}}]
    set state [dict create model $model pool_1 $pool_1 pool_2 $pool_2 lattice $lattice memo {}]
    foreach axis {1 2} {
        set i 0
        foreach value [dict get $state pool_$axis] {
            dict set state slot_$axis $value $i
            incr i
        }
    }
    return $state
}

# the pool values of one axis strictly inside the grid's intervals that hold points past limit
proc whetau::grids::inside {pool sub points} {
    set out {}
    foreach value $pool {
        if {[whetau::constraint::slot $sub $value] >= 0} continue
        foreach at $points {
            set i [lindex [whetau::grids::weights $sub [list $at]] 0]
            if {$value > [lindex $sub $i] && $value < [lindex $sub [expr {$i + 1}]]} {
                lappend out $value
                break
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

# The grid of a table. The chooser first takes the fewest of the run's own values, keeping the
# kit's, that leave no point past limit, the smaller worst error among grids of that size (the
# first of equal ones), where the run has at most subset_limit values beside the kit's on each
# axis and the run's whole grid leaves no point past limit (dropping values is taken never to
# help where the whole grid does not hold, so the subsets are not searched then). Otherwise,
# from the kit's values it adds one pool value at a time, the one
# that leaves the smallest excess (then the smaller worst error, index_1 before index_2, the
# smaller value), among the values inside an interval that holds a point past limit, until no
# point is past limit or no value lowers the excess. It then drops each added value, index_1
# first and smallest first, whose loss leaves no point past limit. Returns {index_1 index_2
# {error x y} held}, held 1 where no point of the model lies past limit.
proc whetau::grids::choose {index_1 index_2 sides kit_1 kit_2 limit {split 4}} {
    variable subset_limit
    foreach axis {1 2} {
        set index [set index_$axis]
        foreach value [set kit_$axis] {
            if {[whetau::constraint::slot $index $value] < 0} {
                whetau::fail "grids: the run's index_$axis {$index} lacks the kit's value $value"
            }
        }
    }
    set state [whetau::grids::state $index_1 $index_2 $sides $split]
    set whole [whetau::grids::judge state $index_1 $index_2 $limit]
    if {[lindex $whole 0] == 0 && [llength $index_1] - [llength $kit_1] <= $subset_limit
            && [llength $index_2] - [llength $kit_2] <= $subset_limit} {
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
            set judged [whetau::grids::judge state $sub_1 $sub_2 $limit]
            if {[lindex $judged 0] > 0} continue
            if {![llength $best] || abs([lindex $judged 1]) < abs([lindex $best 3 1])} {
                set best [list $size $sub_1 $sub_2 $judged]
            }
        }
        if {[llength $best]} {
            lassign $best - sub_1 sub_2 judged
            return [list $sub_1 $sub_2 [lrange $judged 1 3] 1]
        }
    }
    set sub_1 [whetau::grids::union $kit_1 {}]
    set sub_2 [whetau::grids::union $kit_2 {}]
    set judged [whetau::grids::judge state $sub_1 $sub_2 $limit]
    while {[lindex $judged 0] > 0} {
        set past [lrange $judged 4 5]
        set best {}
        foreach axis {1 2} {
            set sub [set sub_$axis]
            foreach value [whetau::grids::inside [dict get $state pool_$axis] $sub [lindex $past [expr {$axis - 1}]]] {
                set trial_1 $sub_1
                set trial_2 $sub_2
                set trial_$axis [whetau::grids::union $sub [list $value]]
                set found [whetau::grids::judge state $trial_1 $trial_2 $limit]
                set score [list [lindex $found 0] [expr {abs([lindex $found 1])}]]
                if {![llength $best] || [lindex $score 0] < [lindex $best 0 0]
                        || ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] < [lindex $best 0 1])} {
                    set best [list $score $trial_1 $trial_2 $found]
                }
            }
        }
        if {![llength $best] || [lindex $best 0 0] >= [lindex $judged 0]} break
        lassign $best - sub_1 sub_2 judged
    }
    set held [expr {[lindex $judged 0] == 0}]
    if {$held} {
        set dropped 1
        while {$dropped} {
            set dropped 0
            foreach axis {1 2} {
                foreach value [set sub_$axis] {
                    if {[whetau::constraint::slot [set kit_$axis] $value] >= 0} continue
                    set trial_1 $sub_1
                    set trial_2 $sub_2
                    set trial_$axis [lsearch -all -inline -not -exact [set sub_$axis] $value]
                    set found [whetau::grids::judge state $trial_1 $trial_2 $limit]
                    if {[lindex $found 0] == 0} {
                        set sub_1 $trial_1
                        set sub_2 $trial_2
                        set judged $found
                        set dropped 1
                        break
                    }
                }
                if {$dropped} break
            }
        }
    }
    return [list $sub_1 $sub_2 [lrange $judged 1 3] $held]
}


# whetau grids: the committed grids file from the reports of runs whose tables hold the kit's
# values (the candidate run, and a release whose tables were on the candidate grid). A table in
# several reports is taken from the one whose grid has the most points, the first of equal ones.
proc whetau::grids::command {arguments} {
    set options [whetau::parse_options grids [dict create -report "" -limit 2.0 -split 4 -out [whetau::grids::path] \
        -corner [whetau::corner::default]] $arguments]
    if {[catch {llength [dict get $options -report]} count]} {
        whetau::fail "grids: -report is not a Tcl list: [dict get $options -report]"
    }
    if {!$count} {
        whetau::fail "grids: -report is missing (the reports of characterise runs on the candidate grid)"
    }
    set limit [dict get $options -limit]
    if {![whetau::is_number $limit] || $limit <= 0 || $limit >= $whetau::offgrid::bound * 1e12} {
        whetau::fail "grids: -limit must be a number of ps above 0 and below the off-grid bound, got '$limit'"
    }
    set split [dict get $options -split]
    if {![string is integer -strict $split] || $split < 1 || $split > 8} {
        whetau::fail "grids: -split must be a whole number from 1 to 8, got '$split'"
    }
    set kitlib [whetau::corner::kit_liberty [dict get $options -corner]]
    set tables {}
    set sources {}
    set number 0
    foreach report [dict get $options -report] {
        incr number
        set found [whetau::grids::run_tables $report [dict get $options -corner]]
        lappend sources [list $report [dict get $found command] [dict get $found commit]]
        dict for {name table} [dict get $found tables] {
            set size [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
            if {[dict exists $tables $name] && [dict get $tables $name size] >= $size} continue
            dict set tables $name [dict merge $table [dict create size $size run $number]]
        }
    }
    set lines [list \
        "# Constraint grids of the cell table, one line a table, index values in ns:" \
        "#   grid CELL {PIN RELATED TIMING_TYPE EDGE} {INDEX_1} {INDEX_2}" \
        "# index_1 is the related pin's slew and index_2 the constrained pin's." \
        "# Generated by: tclsh bin/whetau grids -report REPORTS -limit $limit -split $split (lib/whetau/grids.tcl); do not edit." \
        "# Chosen from the reports of these runs:"]
    set number 0
    foreach source $sources {
        lassign $source report command commit
        lappend lines "#   run [incr number]: $command (commit $commit)"
    }
    lappend lines \
        "# Each table is modelled from the run with the most points of it: shape-preserving cubics through" \
        "# each side state's values, the larger over the side states. From the kit's values the chooser" \
        "# adds values from the run's index and the points dividing each of its intervals into $split, one" \
        "# at a time, until bilinear lookup of the grid lies within $limit ps of the model at every point of" \
        "# that lattice and at the middle of every cell of the grid, then drops the values not needed." \
        "# The estimate line gives the largest error of the model and its point. The off-grid check" \
        "# (lib/whetau/offgrid.tcl) judges the written tables against direct searches." \
        ""
    set points 0
    set dense 0
    set over {}
    foreach name [lsort [dict keys $tables]] {
        set table [dict get $tables $name]
        lassign $name cell key
        set kit [dict get $table kit]
        set sides [expr {[dict exists $table sides] ? [dict get $table sides] : [list [dict get $table rows]]}]
        lassign [whetau::grids::choose [dict get $table index_1] [dict get $table index_2] $sides \
            [dict get $kit index_1] [dict get $kit index_2] $limit $split] index_1 index_2 estimate held
        lassign $estimate error x y
        if {abs($error) < 0.005} {
            set error 0.0
        }
        set size [expr {[llength $index_1] * [llength $index_2]}]
        incr points $size
        incr dense [dict get $table size]
        lappend lines [format "# estimate %+.2f ps at (%g, %g) ns, %d points, from run %d (%d points there, side states: %d)" \
            $error $x $y $size [dict get $table run] [dict get $table size] [llength $sides]]
        if {!$held} {
            lappend lines "# no grid of the lattice holds $limit ps: the off-grid check decides this table"
            lappend over [list $cell $key $error]
        }
        lappend lines [list grid $cell $key $index_1 $index_2]
        puts stderr [format "grids: %s %s: %d points, estimate %+.2f ps" $cell [join $key { }] $size $error]
    }

    # tables of the cell table that no run covered
    set whole 0
    foreach cell [whetau::cells::names] {
        set grids [whetau::grids::apply [whetau::header::grids $kitlib $cell] $cell candidates]
        foreach key [whetau::cells::constraint_keys $cell] {
            if {[dict exists $tables [list $cell $key]]} continue
            set grid [whetau::header::table $grids $cell $key]
            if {!$whole} {
                lappend lines "" "# The tables below were not in those runs, so they keep the whole candidate grid."
            }
            lappend lines [list grid $cell $key [dict get $grid index_1] [dict get $grid index_2]]
            incr whole
        }
    }
    whetau::write_atomic [dict get $options -out] "[join $lines \n]\n"
    return [list [dict get $options -out] [dict size $tables] $points $dense $whole $over]
}
