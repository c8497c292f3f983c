source [file join [file dirname [file dirname [file normalize [info script]]]] synth synth.tcl]

namespace eval whetau::sta {
    variable dir [file dirname [file normalize [info script]]]
    variable period 10.0       ;# ns
    variable io_delay 2.0      ;# ns, every port but clk
    variable input_slew 0.1    ;# ns, inside the index range of every table
    variable output_load 0.005 ;# pF

    # OpenSTA's words for the endpoint of each group kind
    variable endpoints {
        ff {rising edge-triggered flip-flop clocked by clk}
        latch {positive level-sensitive latch clocked by clk}
        statetable {rising clock gating-check end-point clocked by clk}
    }

    # descriptions a path row may have, checked in this order
    variable rows {
        {^slack \((MET|VIOLATED)\)$}
        {^clock \S+ \((rise|fall) edge\)$}
        {^clock network delay \((ideal|propagated)\)$}
        {^clock reconvergence pessimism$}
        {^(input|output) external delay$}
        {^data (arrival|required) time$}
        {^library (setup|hold) time$}
        {^time borrowed from endpoint$}
        {^\S+ \(\S+\)$}
    }
    variable borrow_rows {
        {^\S+ pulse width$}
        {^library setup time$}
        {^max time borrow$}
        {^actual time borrow$}
    }
}

# The constrained pins of the design's cells, with the checks (setup, hold) of each
proc whetau::sta::checks {design} {
    set checks {}
    foreach cell [dict keys [whetau::synth::expected $design]] {
        foreach constraint [whetau::cells::get $cell constraints] {
            set kinds {}
            foreach type [dict get $constraint types] {
                if {[regexp {^(setup|hold)_(rising|falling)$} $type -> kind]} {
                    lappend kinds $kind
                }
            }
            if {[llength $kinds]} {
                dict set checks $cell [dict get $constraint pin] $kinds
            }
        }
    }
    return $checks
}

# OPENSTA
# Without a netlist, the design is mapped first with the same Liberty. left_out names the
# constraint tables the characterisation left out of the Liberty, as {CELL PIN CHECK EDGE} items
# (check setup or hold, edge rise or fall), which OpenSTA must then find without a constraint.
proc whetau::sta::run {design liberty out {netlist ""} {corner ""} {left_out {}}} {
    variable dir
    variable period
    variable io_delay
    variable input_slew
    variable output_load
    if {$corner eq ""} {
        set corner $whetau::synth::corner
    }
    set expected [whetau::synth::expected $design]
    whetau::synth::require $liberty $design
    if {$netlist eq ""} {
        set netlist [dict get [whetau::synth::run $design $liberty [file join $out synth] $corner] netlist]
    }
    set kit_liberty [whetau::corner::kit_liberty $corner]
    set subset [kit_library $design $netlist $corner $out]

    set checks [checks $design]
    set top [whetau::synth::top $design]
    set sdf [file join $out $top.sdf]
    set script [file join $out run.tcl]
    set lines {}
    foreach {name value} [list liberty [file normalize $liberty] kit_liberty $subset netlist [file normalize $netlist] \
            top $top period $period io_delay $io_delay input_slew $input_slew \
            output_load $output_load checks $checks sdf [file normalize $sdf]] {
        lappend lines [list set $name $value]
    }
    lappend lines [list source [file join $dir flops.tcl]]
    whetau::write_atomic $script [join $lines \n]\n

    set log [file join $out sta.log]
    file delete $log $sdf
    set errors [opensta $script $log]
    if {[llength $errors]} {
        whetau::fail "OpenSTA failed on $liberty: [join $errors {; }] (log $log)"
    }

    set report [parse_log $log]
    set kit_name [whetau::synth::library_name $kit_liberty]
    set summary [check $report $checks $expected [whetau::synth::library_name $liberty] $kit_name $left_out]

    set back [read_back $sdf $liberty $subset $netlist $top $out]
    set annotation [check_annotation [dict get $back report] $sdf [check_arcs $report $checks $left_out]]
    return [dict create log $log netlist $netlist summary $summary sdf $sdf sdf_log [dict get $back log] \
        annotation $annotation]
}

# One OpenSTA process on a script, its output into the log. Returns the Error lines of a failed
# run, or the reason it could not start, and nothing for a run that ended well.
proc whetau::sta::opensta {script log} {
    if {![catch {exec sta -no_init -no_splash -exit $script >& $log} message]} {
        return {}
    }
    set errors {}
    if {[file readable $log]} {
        set errors [lsearch -all -inline -regexp [split [whetau::read_file $log] \n] {^Error}]
    }
    if {[llength $errors] == 0} {
        set errors [list $message]
    }
    return $errors
}

# OpenSTA compares the cells of one name in every library it reads and warns where their arcs
# differ, so only the combinational cells the netlist uses are read from the kit. Returns the
# path of that subset, or an empty string when the netlist uses none.
proc whetau::sta::kit_library {design netlist corner out} {
    set expected [whetau::synth::expected $design]
    set kit [whetau::synth::kit_cells [whetau::corner::kit_liberty $corner]]
    set cells [whetau::synth::netlist_cells $netlist]
    whetau::synth::check_cells $cells $kit $expected
    set used {}
    foreach cell $cells {
        set type [lindex $cell 1]
        if {![dict exists $expected $type] && $type ni $used} {
            lappend used $type
        }
    }
    file mkdir $out
    if {![llength $used]} {
        return ""
    }
    set subset [file join $out kit_combinational.lib]
    whetau::write_atomic $subset [whetau::synth::kit_subset $kit [lsort $used]]
    return $subset
}

# LOG
# The log is cut at the @@ lines that flops.tcl prints. Any line outside a section, an unknown
# marker, a repeated section or a line naming a warning or an error fails.
proc whetau::sta::parse_log {path} {
    set report [dict create cells {} check_setup {} sections {}]
    set current ""
    foreach {number line} [whetau::log_lines $path] {
        if {[regexp {^@@ (.*)$} $line -> marker]} {
            if {[regexp {^cell (\S+) ([^/\s]+)/(\S+)$} $marker -> instance library cell]} {
                dict set report cells $instance [list $library $cell]
                set current ""
            } elseif {$marker eq "check_setup"} {
                set current check_setup
            } elseif {[regexp {^check (\S+) (setup|hold) (rise|fall)$} $marker -> pin check edge]} {
                set current [list $pin $check $edge]
                if {[dict exists $report sections $current]} {
                    whetau::fail "OpenSTA log $path line $number repeats the section $current"
                }
                dict set report sections $current {}
            } else {
                whetau::fail "OpenSTA log $path line $number: unknown marker '$marker'"
            }
            continue
        }
        if {$current eq ""} {
            if {[string trim $line] ne ""} {
                whetau::fail "OpenSTA log $path line $number is outside any section: $line"
            }
        } elseif {$current eq "check_setup"} {
            if {[string trim $line] ne ""} {
                dict lappend report check_setup $line
            }
        } else {
            dict set report sections $current [concat [dict get $report sections $current] [list $line]]
        }
    }
    return $report
}

# One report_checks section, for the pin (instance/PIN) of a cell of the given group kind.
# Returns the slack and the line that gave the constraint.
proc whetau::sta::check_section {section lines cell kind} {
    variable endpoints
    variable rows
    variable borrow_rows
    lassign $section pin check edge
    set instance [file dirname $pin]
    set heads {}
    set descriptions {}
    set borrow {}
    set in_borrow 0
    foreach line $lines {
        if {[string trim $line] eq "" || [regexp {^-+$} $line] || [regexp {^\s*Delay\s+Time\s+Description$} $line]} {
            continue
        }
        if {$line eq "No paths found."} {
            whetau::fail "$pin $check $edge has no constraint (No paths found)"
        }
        if {[regexp {^(Startpoint|Endpoint): (\S+) \((.+)\)$} $line -> head name text]} {
            dict lappend heads $head [list $name $text]
            continue
        }
        if {[regexp {^(Path Group|Path Type): (\S+)$} $line -> head value]} {
            dict lappend heads $head $value
            continue
        }
        if {$line eq "Time Borrowing Information"} {
            set in_borrow 1
            continue
        }
        if {$in_borrow} {
            if {[regexp {^(\S.*?) +(-?\d+\.\d+)$} $line -> label value] && [known $borrow_rows $label]} {
                lappend borrow $label $value
                continue
            }
        } elseif {[regexp {^ *(?:-?\d+\.\d+ +)?(-?\d+\.\d+) ([ ^v]) (\S.*)$} $line -> time mark description]
                && [known $rows $description]} {
            lappend descriptions [list $mark $description $time]
            continue
        }
        whetau::fail "$pin $check $edge: line does not parse: $line"
    }

    foreach head {Startpoint Endpoint {Path Group} {Path Type}} {
        if {![dict exists $heads $head] || [llength [dict get $heads $head]] != 1} {
            whetau::fail "$pin $check $edge: the report needs one $head line"
        }
    }
    lassign [lindex [dict get $heads Endpoint] 0] endpoint text
    if {$endpoint ne $instance || $text ne [dict get $endpoints $kind]} {
        whetau::fail "$pin $check $edge: endpoint is '$endpoint ($text)', expected '$instance ([dict get $endpoints $kind])'"
    }
    set type [dict get {setup max hold min} $check]
    if {[lindex [dict get $heads {Path Type}] 0] ne $type} {
        whetau::fail "$pin $check $edge: path type is [lindex [dict get $heads {Path Type}] 0], not $type"
    }

    set wanted [expr {$edge eq "rise" ? "^" : "v"}]
    set counts [dict create arrival 0 required 0 pin 0 setup 0 hold 0 slack 0]
    set slack ""
    foreach row $descriptions {
        lassign $row mark description time
        if {$description eq "data arrival time"} {
            dict incr counts arrival
        } elseif {$description eq "data required time"} {
            dict incr counts required
        } elseif {$description eq "$pin ($cell)" && $mark eq $wanted} {
            dict incr counts pin
        } elseif {[regexp {^library (setup|hold) time$} $description -> which]} {
            dict incr counts $which
        } elseif {[regexp {^slack \((MET|VIOLATED)\)$} $description -> verdict]} {
            dict incr counts slack
            set slack $time
        }
    }
    set borrowed 0
    foreach {label value} $borrow {
        if {$label eq "library setup time"} {
            dict incr counts setup
            set borrowed 1
        }
    }
    if {[dict get $counts arrival] == 0 || [dict get $counts required] == 0} {
        whetau::fail "$pin $check $edge: the report has no data arrival or required time"
    }
    if {[dict get $counts pin] == 0} {
        whetau::fail "$pin $check $edge: the path does not reach $pin ($cell) on a $edge edge"
    }
    set other [expr {$check eq "setup" ? "hold" : "setup"}]
    if {[dict get $counts $check] != 1 || [dict get $counts $other] != 0} {
        whetau::fail "$pin $check $edge has no constraint: [dict get $counts $check] library $check time lines, [dict get $counts $other] library $other time lines"
    }
    if {[dict get $counts slack] != 1} {
        whetau::fail "$pin $check $edge: the report needs one slack line, has [dict get $counts slack]"
    }
    if {$verdict ne "MET" || $slack < 0} {
        whetau::fail "$pin $check $edge is violated (slack $slack ns)"
    }
    set constraint "library $check time"
    if {$borrowed} {
        append constraint " (time borrowing)"
    }
    return [dict create slack $slack constraint $constraint]
}

proc whetau::sta::known {patterns text} {
    foreach pattern $patterns {
        if {[regexp $pattern $text]} {
            return 1
        }
    }
    return 0
}

# The whole log against the checks of the design's cells: every instance of our cells links to our
# library, every other cell to the kit's, and every constrained pin of every instance has its
# setup and hold reports for both data edges. Returns, per cell, pin and check, the constraint
# line and the least slack.
proc whetau::sta::check {report checks expected library kit_library {left_out {}}} {
    if {[llength [dict get $report check_setup]]} {
        whetau::fail "check_setup: [join [dict get $report check_setup] {; }]"
    }
    set problems {}
    set counts {}
    set wanted {}
    dict for {instance link} [dict get $report cells] {
        lassign $link name cell
        if {[dict exists $expected $cell]} {
            if {$name ne $library} {
                lappend problems "$instance links to $name/$cell, not to our $library"
            }
            dict incr counts $cell
            if {[dict exists $checks $cell]} {
                dict for {pin kinds} [dict get $checks $cell] {
                    foreach check $kinds {
                        foreach edge {rise fall} {
                            dict set wanted [list $instance/$pin $check $edge] $cell
                        }
                    }
                }
            }
        } elseif {$name ne $kit_library} {
            lappend problems "$instance links to $name/$cell, neither ours nor the kit's"
        }
    }
    dict for {cell count} $expected {
        set found [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$found != $count} {
            lappend problems "$found instances of $cell in OpenSTA, expected $count"
        }
    }
    dict for {cell pins} $checks {
        if {![dict exists $expected $cell]} {
            lappend problems "the design has no instance of $cell"
        }
    }
    foreach section [dict keys [dict get $report sections]] {
        if {![dict exists $wanted $section]} {
            lappend problems "unexpected report $section"
        }
    }

    foreach item $left_out {
        if {[llength $item] != 4 || [lindex $item 2] ni {setup hold} || [lindex $item 3] ni {rise fall}} {
            lappend problems "a left-out table must be given as {CELL PIN setup|hold rise|fall}, got '$item'"
        }
    }
    set summary {}
    dict for {section cell} $wanted {
        lassign $section pin check edge
        if {![dict exists $report sections $section]} {
            lappend problems "no report for $pin $check $edge"
            continue
        }
        set key [list $cell [lindex [split $pin /] end] $check]
        set failed [catch {check_section $section [dict get $report sections $section] $cell [whetau::cells::kind $cell]} result]
        if {[list {*}$key $edge] in $left_out} {
            # A table left out of the Liberty must leave its check without a constraint.
            if {!$failed || ![string match "*has no constraint*" $result]} {
                lappend problems "$pin $check $edge is left out of the Liberty, but OpenSTA [expr {$failed ? "failed otherwise: $result" : "reports its constraint"}]"
                continue
            }
            dict lappend summary_left $key $edge
            continue
        }
        if {$failed} {
            lappend problems $result
            continue
        }
        set slack [dict get $result slack]
        if {![dict exists $summary $key] || $slack < [dict get $summary $key slack]} {
            dict set summary $key [dict create slack $slack constraint [dict get $result constraint] endpoint [dict get $whetau::sta::endpoints [whetau::cells::kind $cell]]]
        }
    }
    if {[info exists summary_left]} {
        dict for {key edges} $summary_left {
            set edges [lsort -unique $edges]
            if {![dict exists $summary $key]} {
                dict set summary $key [dict create slack "" constraint "left out of the Liberty" \
                    endpoint [dict get $whetau::sta::endpoints [whetau::cells::kind [lindex $key 0]]]]
            }
            dict set summary $key left_out $edges
        }
    }
    if {[llength $problems]} {
        whetau::fail "OpenSTA: [join $problems {; }]"
    }
    return $summary
}

# SDF READ BACK
# A second OpenSTA process reads the written SDF onto the same Liberty and netlist and reports
# its annotation.
proc whetau::sta::read_back {sdf liberty kit_liberty netlist top out} {
    variable dir
    if {![file exists $sdf]} {
        whetau::fail "SDF $sdf is missing"
    }
    if {![file isfile $sdf] || ![file readable $sdf]} {
        whetau::fail "cannot read SDF $sdf"
    }
    if {[string trim [whetau::read_file $sdf]] eq ""} {
        whetau::fail "SDF $sdf is empty"
    }
    if {$kit_liberty ne ""} {
        set kit_liberty [file normalize $kit_liberty]
    }
    set script [file join $out sdf_read.tcl]
    set lines {}
    foreach {name value} [list liberty [file normalize $liberty] kit_liberty $kit_liberty \
            netlist [file normalize $netlist] top $top sdf [file normalize $sdf]] {
        lappend lines [list set $name $value]
    }
    lappend lines [list source [file join $dir sdf.tcl]]
    whetau::write_atomic $script [join $lines \n]\n

    set log [file join $out sdf.log]
    file delete $log
    set errors [opensta $script $log]
    if {[llength $errors]} {
        whetau::fail "OpenSTA could not read back the SDF $sdf: [join $errors {; }] (log $log)"
    }
    return [dict create log $log report [parse_annotation $log]]
}

# The delay and check reports of sdf.tcl, each cut at its @@ line. A line naming a warning or an
# error, or one that does not parse, fails, and so do counts that do not add up: every row's
# total against its annotated and unannotated counts, the rows against the total row, and the
# unannotated count against the arcs listed.
proc whetau::sta::parse_annotation {path} {
    set report {}
    set current ""
    foreach {number line} [whetau::log_lines $path] {
        if {[regexp {^@@ (.*)$} $line -> marker]} {
            if {$marker in {delay check}} {
                if {[dict exists $report $marker]} {
                    whetau::fail "OpenSTA log $path line $number repeats the section $marker"
                }
                dict set report $marker [dict create heading 0 rows {} total {} listed 0 unannotated {}]
                set current $marker
            } else {
                whetau::fail "OpenSTA log $path line $number: unknown marker '$marker'"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {$current eq ""} {
            whetau::fail "OpenSTA log $path line $number is outside any section: $line"
        }
        set section [dict get $report $current]
        set heading [dict get {delay Delay check Check} $current]
        set listed [dict get $section listed]
        if {[regexp {^ +Not *$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {!$listed && [regexp "^$heading type +Total +Annotated +Annotated\$" $line]} {
            dict incr section heading
        } elseif {!$listed && [regexp {^(\S.*?) +(\d+) +(\d+) +(\d+)$} $line -> row total annotated missing]} {
            if {[dict exists $section rows $row]} {
                whetau::fail "OpenSTA log $path line $number repeats the row '$row'"
            }
            dict set section rows $row [list $total $annotated $missing]
        } elseif {!$listed && [regexp {^ +(\d+) +(\d+) +(\d+)$} $line -> total annotated missing]} {
            if {[llength [dict get $section total]]} {
                whetau::fail "OpenSTA log $path line $number is a second total row: $line"
            }
            dict set section total [list $total $annotated $missing]
        } elseif {!$listed && $line eq "Unannotated Arcs"} {
            dict set section listed 1
        } elseif {$listed && [regexp {^ (.{18}) (\S.*?) *$} $line -> role arc]} {
            dict lappend section unannotated "[string trim $role] $arc"
        } else {
            whetau::fail "OpenSTA log $path line $number does not parse: $line"
        }
        dict set report $current $section
    }

    foreach name {delay check} {
        if {![dict exists $report $name]} {
            whetau::fail "OpenSTA log $path has no $name report"
        }
        set section [dict get $report $name]
        if {[dict get $section heading] != 1 || [dict size [dict get $section rows]] == 0
                || [llength [dict get $section total]] == 0 || ![dict get $section listed]} {
            whetau::fail "OpenSTA log $path: the $name report needs its heading, rows, total row and list of unannotated arcs"
        }
        set sums {0 0 0}
        dict for {row counts} [dict get $section rows] {
            lassign $counts total annotated missing
            if {$total != $annotated + $missing} {
                whetau::fail "OpenSTA log $path: the $name row '$row' does not add up: $total, $annotated annotated, $missing not"
            }
            set sums [lmap sum $sums count $counts {expr {$sum + $count}}]
        }
        if {$sums ne [dict get $section total]} {
            whetau::fail "OpenSTA log $path: the $name rows add up to [join $sums /], the total row is [join [dict get $section total] /]"
        }
        set listed [llength [dict get $section unannotated]]
        set missing [lindex [dict get $section total] 2]
        if {$listed != $missing} {
            whetau::fail "OpenSTA log $path: the $name report counts $missing unannotated arcs and lists $listed"
        }
    }
    return $report
}

# Setup and hold arcs that OpenSTA must count, one of each per constrained pin of every instance
# of our cells
proc whetau::sta::check_arcs {report checks {left_out {}}} {
    set arcs {setup 0 hold 0}
    dict for {instance link} [dict get $report cells] {
        set cell [lindex $link 1]
        if {![dict exists $checks $cell]} {
            continue
        }
        dict for {pin kinds} [dict get $checks $cell] {
            foreach kind $kinds {
                # a timing group whose both tables were left out is not in the Liberty
                if {[list $cell $pin $kind rise] in $left_out && [list $cell $pin $kind fall] in $left_out} {
                    continue
                }
                dict incr arcs $kind
            }
        }
    }
    return $arcs
}

# The read-back report against the design: cell arcs are counted, the setup and hold arcs are
# those of our cells, and no arc is left unannotated. Returns the annotated count of every row.
proc whetau::sta::check_annotation {report sdf arcs} {
    set problems {}
    set delay_rows [dict get $report delay rows]
    if {![dict exists $delay_rows {cell arcs}] || [lindex [dict get $delay_rows {cell arcs}] 0] == 0} {
        lappend problems "OpenSTA counts no cell arcs"
    }
    set check_rows [dict get $report check rows]
    dict for {kind count} $arcs {
        set row "cell $kind arcs"
        set found [expr {[dict exists $check_rows $row] ? [lindex [dict get $check_rows $row] 0] : 0}]
        if {$found != $count} {
            lappend problems "OpenSTA counts $found $kind arcs, the design's cells have $count"
        }
    }
    set missing [concat [dict get $report delay unannotated] [dict get $report check unannotated]]
    if {[llength $missing] > 10} {
        set missing [list {*}[lrange $missing 0 9] "[expr {[llength $missing] - 10}] more"]
    }
    if {[llength $missing]} {
        lappend problems "not annotated: [join $missing {; }]"
    }
    if {[llength $problems]} {
        whetau::fail "SDF $sdf: [join $problems {; }]"
    }
    set counts {}
    foreach name {delay check} {
        dict for {row entry} [dict get $report $name rows] {
            dict set counts $row [lindex $entry 1]
        }
    }
    return $counts
}

# COMMAND LINE
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    whetau::main sta {
        set options [whetau::synth::options sta $argv {-netlist ""}]
        set design [dict get $options -design]
        set result [whetau::sta::run $design [dict get $options -liberty] [dict get $options -out] [dict get $options -netlist]]
        puts [format "%-26s %-4s %-6s %-40s %-48s %s" cell pin check constraint endpoint "least slack (ns)"]
        dict for {key entry} [dict get $result summary] {
            lassign $key cell pin check
            puts [format "%-26s %-4s %-6s %-40s %-48s %s" $cell $pin $check [dict get $entry constraint] [dict get $entry endpoint] [dict get $entry slack]]
        }
        puts ""
        puts [format "%-32s %s" "SDF arcs" annotated]
        dict for {row count} [dict get $result annotation] {
            puts [format "%-32s %s" $row $count]
        }
        puts "log [dict get $result log]"
        puts "sdf [dict get $result sdf]"
    }
}
