namespace eval whetau::characterise {
    variable steps {constraint delay capacitance offgrid}
}

# Every input that can be checked without simulating is checked here, before any netlist is
# extracted or job is run.
proc whetau::characterise::parse {arguments} {
    variable steps
    set options [whetau::parse_options characterise [dict create -corner [whetau::corner::default] -cells {} -jobs 2 \
        -netlist extracted -options {} -models "" -out "" -steps $steps -cache "" -grids committed \
        -offgrid both] $arguments]
    whetau::corner::get [dict get $options -corner]

    # lists
    foreach name {-cells -steps -options} {
        if {[catch {llength [dict get $options $name]} count]} {
            whetau::fail "characterise: $name is not a Tcl list: [dict get $options $name]"
        }
        if {$count == 0 && [dict exists $arguments $name] && $name ne "-options"} {
            whetau::fail "characterise: $name is empty"
        }
    }
    if {![dict exists $arguments -cells]} {
        dict set options -cells [whetau::cells::names]
    }
    set cells {}
    foreach cell [dict get $options -cells] {
        set cell [whetau::cells::full $cell]
        if {$cell in $cells} {
            whetau::fail "characterise: cell $cell is named twice in -cells"
        }
        lappend cells $cell
    }
    dict set options -cells $cells
    foreach step [dict get $options -steps] {
        if {$step ni $steps} {
            whetau::fail "characterise: unknown step '$step' in -steps (known: $steps)"
        }
    }
    if {"offgrid" in [dict get $options -steps] && "constraint" ni [dict get $options -steps]} {
        whetau::fail "characterise: -steps offgrid checks the constraint tables, so it needs the constraint step too"
    }
    if {[llength [lsort -unique [dict get $options -steps]]] != [llength [dict get $options -steps]]} {
        whetau::fail "characterise: a step is named twice in -steps: [dict get $options -steps]"
    }

    # numbers and names
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        whetau::fail "characterise: -jobs must be a whole number of at least 1, got '$jobs'"
    }
    if {[dict get $options -grids] ni $whetau::grids::modes} {
        whetau::fail "characterise: -grids must be one of [join $whetau::grids::modes {, }], got '[dict get $options -grids]'"
    }
    if {[dict get $options -offgrid] ni $whetau::offgrid::diagonals} {
        whetau::fail "characterise: -offgrid must be one of [join $whetau::offgrid::diagonals {, }], got '[dict get $options -offgrid]'"
    }
    if {[dict get $options -netlist] ni {extracted kit}} {
        whetau::fail "characterise: -netlist must be extracted or kit, got '[dict get $options -netlist]'"
    }
    whetau::deck::merge_options [dict get $options -options]
    whetau::deck::model_file [dict get $options -models]
    if {[auto_execok ngspice] eq ""} {
        whetau::fail "characterise: ngspice is not on PATH"
    }

    # output folder
    # A Liberty without some of its steps must never replace the full one in build/lib.
    set out [whetau::characterise::out $options]
    set default [file normalize [whetau::builddir lib [dict get $options -corner]]]
    if {[lsort [dict get $options -steps]] ne [lsort $steps] && $out eq $default} {
        whetau::fail "characterise: -steps [dict get $options -steps] leaves out part of the Liberty, so -out must name a folder other than $default"
    }
    whetau::characterise::check_out $out [dict get $options -corner]

    # cache folder
    # Left out, -cache means the default folder. Given empty, it is taken for a caller's slip,
    # such as an empty make variable, and refused rather than read as the default.
    if {[dict exists $arguments -cache] && [string trim [dict get $arguments -cache]] eq ""} {
        whetau::fail "characterise: -cache is empty (leave it out for the default cache folder)"
    }
    if {[dict get $options -cache] ne ""} {
        dict set options -cache [whetau::characterise::check_cache [dict get $options -cache]]
    }
    return $options
}

# The cache folder is made up front, so one that cannot hold entries fails before any job.
proc whetau::characterise::check_cache {folder} {
    set folder [file normalize $folder]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        whetau::fail "characterise: -cache $folder is a file, not a folder"
    }
    if {[catch {file mkdir $folder} message]} {
        whetau::fail "characterise: -cache $folder cannot be made: $message"
    }
    if {![file writable $folder]} {
        whetau::fail "characterise: -cache $folder is not writable"
    }
    return $folder
}

proc whetau::characterise::kept {} {
    if {[whetau::pool::folder] eq "" || ![file isdirectory [whetau::pool::folder]]} {
        return ""
    }
    return "\nthe decks and logs of the failed jobs are kept in [whetau::pool::folder]"
}

proc whetau::characterise::out {options} {
    if {[dict get $options -out] ne ""} {
        return [file normalize [dict get $options -out]]
    }
    return [whetau::builddir lib [dict get $options -corner]]
}

# The folder itself is made only when the Liberty is written, so a refused or failed run leaves
# no empty folder behind. Here the nearest folder that exists must be able to take it.
proc whetau::characterise::check_out {out corner} {
    if {[file exists $out] && ![file isdirectory $out]} {
        whetau::fail "characterise: -out $out is a file, not a folder"
    }
    foreach suffix {lib report} {
        set path [file join $out whetau_$corner.$suffix]
        if {[file isdirectory $path]} {
            whetau::fail "characterise: $path is a folder, so the $suffix file cannot be written"
        }
    }
    set existing $out
    while {![file exists $existing]} {
        set existing [file dirname $existing]
    }
    if {![file isdirectory $existing]} {
        whetau::fail "characterise: -out $out cannot be made, because $existing is a file"
    }
    if {![file writable $existing]} {
        whetau::fail "characterise: -out $out is not writable"
    }
}

proc whetau::characterise::command_line {options} {
    set words [list bin/whetau characterise]
    foreach name {-corner -cells -netlist -options -steps -grids -offgrid} {
        set value [dict get $options $name]
        if {$name eq "-options" && ![llength $value]} continue
        if {$name eq "-grids" && $value eq "committed"} continue
        if {$name eq "-offgrid" && ($value eq "both" || "offgrid" ni [dict get $options -steps])} continue
        if {$name eq "-steps" && $value eq $whetau::characterise::steps} continue
        if {$name eq "-cells"} {
            set short {}
            foreach cell $value {
                lappend short [string map {sky130_fd_sc_hd__ ""} $cell]
            }
            set value $short
        }
        lappend words $name [expr {[llength $value] > 1 ? "\{$value\}" : $value}]
    }
    if {[dict get $options -models] ne ""} {
        lappend words -models [dict get $options -models]
    }
    return [join $words " "]
}

# everything a cell's decks need: models, netlist, options, Q load, header and index grids (the
# constraint tables' grids from the grids mode, see grids.tcl)
proc whetau::characterise::context {cell corner header kitlib models merged source {mode kit}} {
    set grids [whetau::grids::apply [whetau::header::grids $kitlib $cell] $cell $mode]
    set netlist [whetau::netlist::build $cell -source $source]
    set delay [lindex [whetau::cells::get $cell delays] 0]
    set grid [whetau::header::table $grids $cell [list [dict get $delay pin] [dict get $delay related] [dict get $delay timing_type] cell_rise]]
    set load [expr {[lindex [dict get $grid index_2] 0] * [whetau::unit_scale [dict get $header capacitive_load_unit] capacitance]}]
    set max_transition [lindex [dict get $grid index_1] end]
    return [dict create models $models netlist $netlist options $merged load $load max_transition $max_transition \
        header $header grids $grids]
}

# the same context for one cell with default options, as the tests build it
proc whetau::characterise::default_context {cell {corner ""} {user {}}} {
    if {$corner eq ""} {
        set corner [whetau::corner::default]
    }
    set kitlib [whetau::corner::kit_liberty $corner]
    return [whetau::characterise::context [whetau::cells::full $cell] $corner [whetau::header::load $kitlib] $kitlib \
        [whetau::deck::models $corner] [whetau::deck::merge_options $user] extracted]
}

proc whetau::characterise::run {arguments} {
    set options [whetau::characterise::parse $arguments]
    set corner [dict get $options -corner]
    set whetau::cache::folder [dict get $options -cache]
    set kitlib [whetau::corner::kit_liberty $corner]
    set header [whetau::header::load $kitlib]
    set models [whetau::deck::models $corner [dict get $options -models]]
    set merged [whetau::deck::merge_options [dict get $options -options]]
    set started [clock milliseconds]

    # NETLISTS AND JOBS
    # A sibling cell's rows come first, because a job waits only for jobs listed before it.
    set jobs {}
    set contexts {}
    set grids_of {}
    set cells [dict get $options -cells]
    foreach cell [whetau::constraint::order $cells] {
        set context [whetau::characterise::context $cell $corner $header $kitlib $models $merged [dict get $options -netlist] \
            [dict get $options -grids]]
        dict set contexts $cell $context
        dict set grids_of $cell [dict get $context grids]
        foreach step [dict get $options -steps] {
            if {$step eq "constraint"} {
                dict set jobs $cell $step [whetau::constraint::jobs $cell $corner $context $cells $grids_of]
            } elseif {$step eq "offgrid"} {
                dict set jobs $cell $step [whetau::offgrid::jobs $cell $corner $context [dict get $options -offgrid]]
            } else {
                dict set jobs $cell $step [whetau::${step}::jobs $cell $corner $context]
            }
        }
    }
    set all {}
    dict for {cell steps} $jobs {
        dict for {step list} $steps {
            lappend all {*}$list
        }
    }
    puts stderr "characterise $corner: [llength $all] jobs for [llength [dict get $options -cells]] cells on [dict get $options -jobs] workers"
    set results [whetau::pool::run $all -jobs [dict get $options -jobs] -label "characterise $corner"]

    # FAILED JOBS
    set failed {}
    dict for {id result} $results {
        if {[dict get $result status] ne "ok"} {
            set line "$id: [dict get $result message]"
            if {[dict get $result log] ne ""} {
                append line " (log [dict get $result log])"
            }
            lappend failed $line
        }
    }
    if {[llength $failed]} {
        whetau::fail "characterise $corner: [llength $failed] of [llength $all] jobs failed, nothing written\n[join $failed \n][whetau::characterise::kept]"
    }

    # RESULTS
    set cells {}
    foreach cell [dict get $options -cells] {
        set data [dict create area [whetau::netlist::area $cell] constraints {} delays {} capacitance {} \
            max_transition [dict get $contexts $cell max_transition]]
        foreach step [dict get $options -steps] {
            if {$step eq "offgrid"} continue
            set name [dict get {constraint constraints delay delays capacitance capacitance} $step]
            dict set data $name [whetau::${step}::collect $cell [dict get $jobs $cell $step] $results]
        }
        if {"offgrid" in [dict get $options -steps]} {
            set direct [whetau::offgrid::collect $cell [dict get $jobs $cell offgrid] $results]
            set checked [whetau::offgrid::check $cell [dict get $data constraints] $direct]
            dict set data offgrid $checked
            dict set data offgrid_effort [whetau::offgrid::effort $cell [dict get $jobs $cell offgrid] $results]
            dict set data left_out [lmap miss [whetau::offgrid::misses $checked] {list {*}[lindex $miss 0] [lindex $miss 1]}]
        }
        dict set cells $cell $data
    }
    set cached 0
    set busy {}
    set counts {}
    dict for {id result} $results {
        incr cached [dict get $result cached]
        dict incr counts [lindex $id 0]
        dict incr counts [lindex $id 0],cached [dict get $result cached]
        if {[dict exists $result seconds]} {
            set kind [lindex $id 0]
            set sum [expr {[dict exists $busy $kind] ? [dict get $busy $kind] : 0.0}]
            dict set busy $kind [expr {$sum + [dict get $result seconds]}]
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [dict create options $options header $header cells $cells jobs [llength $all] cached $cached seconds $seconds busy $busy counts $counts \
        pool [whetau::pool::stats]]
}

# The finished Liberty is written under the run's own name and renamed into place, so a reader
# of build/lib never sees a half file and a study that writes elsewhere never touches it.
proc whetau::characterise::write {run} {
    set options [dict get $run options]
    set corner [dict get $options -corner]
    set out [whetau::characterise::out $options]
    set name whetau_$corner
    set command [whetau::characterise::command_line $options]
    set text [whetau::liberty::text $name [dict get $run header] [dict get $run cells] $command]
    set path [file join $out $name.lib]
    whetau::write_atomic $path $text
    whetau::write_atomic [file join $out $name.report] [whetau::characterise::report $run $command]
    return $path
}

# a table's rows as text, values scaled and formatted, rows separated by bars
proc whetau::characterise::rows_text {rows scale form} {
    set text {}
    foreach row $rows {
        set items {}
        foreach value $row {
            lappend items [format $form [expr {$value * $scale}]]
        }
        lappend text [join $items " "]
    }
    return [join $text { | }]
}

# Constraint points and transients by place in their table: the first point, the rest of the
# first row and column, where a search has one neighbour of its own table, and the inner points,
# which have two. {first {points transients} edge {...} inner {...}}
proc whetau::characterise::by_position {cells} {
    set out [dict create first {0 0} edge {0 0} inner {0 0}]
    dict for {cell data} $cells {
        dict for {key table} [dict get $data constraints] {
            foreach edge {rise_constraint fall_constraint} {
                if {![dict exists $table ${edge}_steps]} continue
                set r 0
                foreach row [dict get $table ${edge}_steps] {
                    set c 0
                    foreach count $row {
                        if {![whetau::is_number $count]} {
                            whetau::fail "$cell [join $key { }] $edge: transient count '$count' is not a number"
                        }
                        set place [expr {$r == 0 && $c == 0 ? "first" : ($r == 0 || $c == 0 ? "edge" : "inner")}]
                        lassign [dict get $out $place] points transients
                        dict set out $place [list [incr points] [expr {$transients + int($count)}]]
                        incr c
                    }
                    incr r
                }
            }
        }
    }
    return $out
}

# The off-grid check: totals, the worst point of each table and arc class, and the tables that
# miss the bound, which the Liberty leaves out.
proc whetau::characterise::offgrid_lines {run} {
    set checks {}
    set tables 0
    set points 0
    set misses {}
    dict for {cell data} [dict get $run cells] {
        dict set checks $cell [dict get $data offgrid]
        dict for {key edges} [dict get $data offgrid] {
            dict for {edge figures} $edges {
                incr tables
                incr points [llength [dict get $figures points]]
            }
        }
        foreach miss [whetau::offgrid::misses [dict get $data offgrid]] {
            lassign $miss key edge worst
            lappend misses "$cell [join $key { }] $edge [whetau::offgrid::point_text $worst]"
        }
    }
    set lines [list [format "off-grid check: %d tables, %d points, bound %.2f ps, %d tables miss" $tables $points \
        [expr {$whetau::offgrid::bound * 1e12}] [llength $misses]]]
    lappend lines "off-grid points: [dict get {both {the interval midpoints along both diagonals of each table} main {the interval midpoints along the main diagonal of each table and the two corners of the cross diagonal}} [dict get $run options -offgrid]]"
    set steps 0
    set fallbacks 0
    dict for {cell data} [dict get $run cells] {
        if {[dict exists $data offgrid_effort]} {
            lassign [dict get $data offgrid_effort] count back
            incr steps $count
            incr fallbacks $back
        }
    }
    lappend lines [format "off-grid transients: %d, %.1f a checked point, of which %d brackets about lookup fell back to the whole window" \
        $steps [expr {$points ? double($steps) / $points : 0}] $fallbacks]
    if {[dict exists $run busy offgrid] && [dict get $run counts offgrid,cached] == 0} {
        lappend lines [format "off-grid direct searches: ngspice seconds %.1f, %.2f core-seconds a checked point" \
            [dict get $run busy offgrid] [expr {$points ? [dict get $run busy offgrid] / $points : 0}]]
    }
    dict for {cell checked} $checks {
        dict for {key edges} $checked {
            dict for {edge figures} $edges {
                set texts [lmap point [dict get $figures points] {whetau::offgrid::point_text $point}]
                lappend lines "off-grid table $cell [join $key { }] $edge worst [whetau::offgrid::point_text [dict get $figures worst]]; points: [join $texts {; }]"
            }
        }
    }
    dict for {class found} [whetau::offgrid::by_class $checks] {
        lassign $found cell key edge worst
        lappend lines "off-grid class $class worst [whetau::offgrid::point_text $worst] in $cell [join $key { }] $edge"
    }
    if {[llength $misses]} {
        foreach miss $misses {
            lappend lines "off-grid miss, left out of the Liberty: $miss"
        }
    } else {
        lappend lines "off-grid misses: none"
    }
    return $lines
}

# the commit the run was made at, or why it cannot be named (a copy of the tree outside git)
proc whetau::characterise::commit {} {
    if {[catch {whetau::release::commit} commit]} {
        return "not known: $commit"
    }
    return $commit
}

# pass-fail values, step counts and run figures, for doc/results.md and the drift summary
proc whetau::characterise::report {run command} {
    set lines [list "command: $command" "commit: [whetau::characterise::commit]" "jobs: [dict get $run jobs]" "cached: [dict get $run cached]" "wall seconds: [format %.1f [dict get $run seconds]]"]
    dict for {step seconds} [dict get $run busy] {
        lappend lines "ngspice seconds of simulated $step jobs: [format %.1f $seconds]"
    }
    set pool [dict get $run pool]
    lappend lines [format "pool: %d workers, %.1f s from first start to last finish, busy share %.0f%%" \
        [dict get $pool workers] [dict get $pool wall] [expr {100.0 * [dict get $pool share]}]]
    set transients 0
    set points 0
    set fallbacks 0
    dict for {cell data} [dict get $run cells] {
        dict for {key table} [dict get $data constraints] {
            foreach edge {rise_constraint fall_constraint} {
                foreach row [dict get $table ${edge}_steps] fallen [dict get $table ${edge}_fallbacks] {
                    foreach count $row fallback $fallen {
                        incr transients [expr {int($count)}]
                        incr fallbacks [expr {int($fallback)}]
                        incr points
                    }
                }
            }
        }
    }
    if {$points} {
        lappend lines "constraint points: $points, transients: $transients, per point: [format %.1f [expr {double($transients) / $points}]]"
        lappend lines "warm brackets that fell back to the window: $fallbacks"
        set parts {}
        dict for {place figures} [whetau::characterise::by_position [dict get $run cells]] {
            lassign $figures count sum
            if {$count} {
                lappend parts [format "%s %d at %.1f" $place $count [expr {double($sum) / $count}]]
            }
        }
        lappend lines "transients per point by place in the table: [join $parts {, }]"
        if {[dict exists $run busy constraint] && [dict get $run counts constraint,cached] == 0} {
            set busy [dict get $run busy constraint]
            lappend lines "seconds per constraint transient, model loading included: [format %.3f [expr {$busy / $transients}]]"
            lappend lines "core-seconds per constraint point: [format %.2f [expr {$busy / $points}]]"
        }
    }
    if {"capacitance" in [dict get $run options -steps]} {
        lappend lines "capacitance window: [whetau::capacitance::window]"
    }
    if {"offgrid" in [dict get $run options -steps]} {
        lappend lines {*}[whetau::characterise::offgrid_lines $run]
    }
    dict for {cell data} [dict get $run cells] {
        dict for {key table} [dict get $data constraints] {
            foreach edge {rise_constraint fall_constraint} {
                if {![dict exists $table $edge]} continue
                set name "$cell [join $key { }] $edge"
                set criterion [expr {[dict get $table kinds $edge] eq "still" ? "disturbance" : "pushout"}]
                lassign [whetau::liberty::edge_index $table $edge] index_1 index_2
                lappend lines "$name index ns: [join $index_1 { }] | [join $index_2 { }]"
                lappend lines "$name $criterion: [whetau::characterise::rows_text [dict get $table $edge] 1e12 %.2f]"
                lappend lines "$name passfail: [whetau::characterise::rows_text [dict get $table ${edge}_passfail] 1e12 %.2f]"
                lappend lines "$name steps: [whetau::characterise::rows_text [dict get $table ${edge}_steps] 1 %.0f]"
                lappend lines "$name fallbacks: [whetau::characterise::rows_text [dict get $table ${edge}_fallbacks] 1 %.0f]"
                set sides [dict get $table sides]
                set several 0
                if {[dict exists $table store_tables]} {
                    dict for {index stores} [dict get $table store_tables] {
                        set count 0
                        dict for {store tables} $stores {
                            incr count [dict exists $tables $edge]
                        }
                        if {$count > 1} {
                            set several 1
                        }
                    }
                }
                if {$several} {
                    set index 0
                    foreach side $sides {
                        set text [whetau::constraint::side_text $side]
                        dict for {store tables} [dict get $table store_tables $index] {
                            if {![dict exists $tables $edge]} continue
                            set stored [whetau::constraint::side_text [dict get $tables ${edge}_levels]]
                            lappend lines "$name side $index ($text) store $store ($stored) $criterion: [whetau::characterise::rows_text [dict get $tables $edge] 1e12 %.2f]"
                            lappend lines "$name side $index ($text) store $store ($stored) passfail: [whetau::characterise::rows_text [dict get $tables ${edge}_passfail] 1e12 %.2f]"
                        }
                        incr index
                    }
                    lappend lines "$name store written: [whetau::characterise::rows_text [dict get $table ${edge}_store] 1 %.0f]"
                }
                if {[llength $sides] < 2} continue
                set index 0
                foreach side $sides {
                    set text [whetau::constraint::side_text $side]
                    lappend lines "$name side $index ($text) $criterion: [whetau::characterise::rows_text [dict get $table side_tables $index $edge] 1e12 %.2f]"
                    lappend lines "$name side $index ($text) passfail: [whetau::characterise::rows_text [dict get $table side_tables $index ${edge}_passfail] 1e12 %.2f]"
                    incr index
                }
                lappend lines "$name side written: [whetau::characterise::rows_text [dict get $table ${edge}_side] 1 %.0f]"
            }
        }
        dict for {key table} [dict get $data delays] {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $table $name]} continue
                lappend lines "$cell [join $key { }] $name ps: [whetau::characterise::rows_text [dict get $table $name] 1e12 %.2f]"
                if {![dict exists $table by_side] || [dict size [dict get $table by_side]] < 2} continue
                set counts {}
                foreach row [dict get $table slowest $name] {
                    foreach side $row {
                        dict incr counts [whetau::constraint::side_text $side]
                    }
                }
                set parts {}
                dict for {side count} $counts {
                    lappend parts "$side at $count points"
                }
                lappend lines "$cell [join $key { }] $name slowest side state: [join $parts {, }]"
            }
        }
        dict for {pin figures} [dict get $data capacitance] {
            lappend lines "$cell $pin capacitance fF: rise [format %.4f [expr {[dict get $figures rise_capacitance] * 1e15}]] fall [format %.4f [expr {[dict get $figures fall_capacitance] * 1e15}]]"
        }
    }
    return "[join $lines \n]\n"
}
