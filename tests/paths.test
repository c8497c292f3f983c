source [file join [file dirname [info script]] common.tcl]
source [file join $::whetau_root sta sta.tcl]

set cases [file join $::whetau_root tests cases paths]
set outdir [whetau::builddir tests paths]
file delete -force $outdir
file mkdir $outdir
set corner tt_025C_1v80
set dfxtp sky130_fd_sc_hd__dfxtp_2

# THE RUN
# The sample design is timed and searched once, and every later test reads that run. A run that
# fails is not repeated, and each test that needs it fails with the same message.
proc gate {} {
    if {![info exists ::gate_status]} {
        set ::gate_status [catch {
            whetau::paths::run sample [whetau::synth::liberty sample] [file join $::outdir run] -corner $::corner -jobs 2
        } ::gate_result]
    }
    if {$::gate_status} {
        error $::gate_result
    }
    return $::gate_result
}

proc gate_entries {} {
    whetau::paths::resolve [whetau::paths::parse_log [dict get [gate] log]] [whetau::paths::of sample]
}

proc gate_row {name check edge} {
    foreach row [dict get [gate] comparison rows] {
        if {[lrange $row 0 2] eq [list $name $check $edge]} {
            return $row
        }
    }
    error "no row $name $check $edge in the timed-path table"
}

# LIBERTY READER
# The text between the brace that opens at or after first and its match
proc braced {text first} {
    set open [string first "\{" $text $first]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                if {[incr depth -1] == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$i - 1}]]
                }
            }
        }
    }
    error "unbalanced braces after offset $first"
}

# Bodies of every group of the form kind (name) { ... } in text, name "" for any
proc groups {text kind {name ""}} {
    set label [expr {$name eq "" ? {[^)]*} : "\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*"}]
    set pattern "\\m$kind\\s*\\($label\\)\\s*\\\{"
    set bodies {}
    foreach match [regexp -all -inline -indices $pattern $text] {
        lappend bodies [braced $text [lindex $match 0]]
    }
    return $bodies
}

proc one_group {text kind name} {
    set bodies [groups $text $kind $name]
    if {[llength $bodies] != 1} {
        error "[llength $bodies] groups $kind ($name), expected one"
    }
    return [lindex $bodies 0]
}

proc numbers {text attribute} {
    if {![regexp "\\m$attribute\\s*\\((\[^)\]*)\\)" $text -> list]} {
        error "no $attribute"
    }
    return [regexp -all -inline {[-+0-9.eE]+} [string map {\\ " "} $list]]
}

# A table of the cell's pin under the timing group of timing_type, with its template's variables
proc liberty_table {liberty cell pin type table} {
    set text [whetau::read_file $liberty]
    set found {}
    foreach timing [groups [one_group [one_group $text cell $cell] pin $pin] timing] {
        if {[regexp {related_pin\s*:\s*"?CLK"?\s*;} $timing] && [regexp "timing_type\\s*:\\s*\"?$type\"?\\s*;" $timing]} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$cell $pin: [llength $found] timing groups of type $type"
    }
    if {![regexp "\\m$table\\s*\\(\\s*\"?(\\w+)\"?\\s*\\)" [lindex $found 0] -> template]} {
        error "$cell $pin $type: no $table"
    }
    set body [one_group [lindex $found 0] $table $template]
    set head [one_group $text lu_table_template $template]
    foreach n {1 2} {
        if {![regexp "variable_$n\\s*:\\s*\"?(\\w+)\"?\\s*;" $head -> variable_$n]} {
            error "template $template has no variable_$n"
        }
    }
    return [dict create variables [list $variable_1 $variable_2] index_1 [numbers $body index_1] \
        index_2 [numbers $body index_2] values [numbers $body values]]
}

# the segment of an index that holds value, the end segment beyond either end
proc segment {index value} {
    set i 0
    while {$i < [llength $index] - 2 && $value > [lindex $index $i+1]} {
        incr i
    }
    return $i
}

# Bilinear lookup at the named values of the table's two variables
proc lookup {table at} {
    lassign [dict get $table variables] first second
    set x [dict get $at $first]
    set y [dict get $at $second]
    set xs [dict get $table index_1]
    set ys [dict get $table index_2]
    set values [dict get $table values]
    if {[llength $values] != [llength $xs] * [llength $ys]} {
        error "table of [llength $values] values on a [llength $xs]x[llength $ys] index"
    }
    set i [segment $xs $x]
    set j [segment $ys $y]
    set u [expr {($x - [lindex $xs $i]) / ([lindex $xs $i+1] - [lindex $xs $i])}]
    set v [expr {($y - [lindex $ys $j]) / ([lindex $ys $j+1] - [lindex $ys $j])}]
    set width [llength $ys]
    set z00 [lindex $values [expr {$i * $width + $j}]]
    set z01 [lindex $values [expr {$i * $width + $j + 1}]]
    set z10 [lindex $values [expr {($i + 1) * $width + $j}]]
    set z11 [lindex $values [expr {($i + 1) * $width + $j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $z00 + (1 - $u) * $v * $z01 + $u * (1 - $v) * $z10 + $u * $v * $z11}]
}

# HAND FIGURES
# The load on the launch flop's Q as OpenSTA's report of the check gives it (the Cap column)
proc reported_load {log name check edge} {
    set parsed [whetau::paths::parse_log $log]
    set launch [dict get $parsed paths $name launch]
    set mark [expr {$edge eq "rise" ? "^" : "v"}]
    foreach line [dict get $parsed checks $name $check $edge] {
        if {[regexp "^\\s*(\\S+)\\s+\\S+\\s+\\S+\\s+\\S+ [regsub -all {\W} "$mark $launch/Q" {\\&}] \\(" $line -> cap]} {
            return $cap
        }
    }
    error "no $launch/Q row in the $name $check $edge report"
}

# Clock-to-Q rise of dfxtp_2 at the CLK slew and the load, then the D constraint of the given
# timing type at that Q transition
proc hand_figures {liberty load type} {
    set slew $whetau::sta::input_slew
    set at [dict create input_net_transition $slew total_output_net_capacitance $load]
    set tcq [lookup [liberty_table $liberty $::dfxtp Q rising_edge cell_rise] $at]
    set transition [lookup [liberty_table $liberty $::dfxtp Q rising_edge rise_transition] $at]
    set constraint [lookup [liberty_table $liberty $::dfxtp D $type rise_constraint] \
        [dict create related_pin_transition $slew constrained_pin_transition $transition]]
    return [list $tcq $constraint]
}

proc within_ps {what hand timed} {
    if {abs($hand - $timed) > 1e-3} {
        error "$what: hand [format %.6f $hand] ns, OpenSTA [format %.6f $timed] ns"
    }
    return ok
}

# LOGS
# A copy of the case log after edits. Each edit is a marker and string map pairs, applied from
# that marker line to the next marker, or to the whole log where the marker is empty.
proc log_with {name edits} {
    set text [whetau::read_file [file join $::cases sample_report.txt]]
    set original $text
    foreach {marker pairs} $edits {
        if {$marker eq ""} {
            set text [string map $pairs $text]
            continue
        }
        set first [string first "$marker\n" $text]
        if {$first < 0} {
            error "no marker '$marker' in the case log"
        }
        set last [string first "\n@@ " $text [expr {$first + 1}]]
        set part [string range $text $first $last]
        set text [string replace $text $first $last [string map $pairs $part]]
    }
    if {$text eq $original} {
        error "the edits of $name left the case log as it was"
    }
    set path [file join $::outdir $name.log]
    whetau::write_atomic $path $text
    return $path
}

# The case log comes from the former three-cell sample, whose design had a latch stage. It is
# read with that design's path list.
set case_paths {
    sync  {launch meta capture synced checks {setup hold}}
    latch {launch registered[0] capture latched[0] checks setup}
    gated {launch count[3] capture count_top checks setup}
}

# the log read as a run reads it
proc resolved {path} {
    set parsed [whetau::paths::parse_log $path]
    whetau::paths::check_units [dict get $parsed units] "OpenSTA log $path"
    whetau::paths::resolve $parsed $::case_paths
}

proc case_entry {name check edge} {
    foreach entry [resolved [file join $::cases sample_report.txt]] {
        if {[dict get $entry name] eq $name && [dict get $entry check] eq $check && [dict get $entry edge] eq $edge} {
            return $entry
        }
    }
    error "no entry $name $check $edge"
}

# COMPARISON CASES
proc entry {name sta} {
    dict create name $name check setup edge rise sta $sta
}

proc compared {args} {
    set entries {}
    set spice {}
    foreach {name timed simulated} $args {
        lappend entries [entry $name $timed]
        dict set spice [list $name setup rise] $simulated
    }
    whetau::paths::compare $entries $spice
}

# DECKS
# The latch path of the case log needs the netlist of dlxtp_1, which make sample does not extract.
proc latch_netlist {} {
    if {![info exists ::latch_netlist]} {
        set ::latch_netlist [whetau::netlist::build sky130_fd_sc_hd__dlxtp_1]
    }
    return $::latch_netlist
}

proc deck_context {} {
    dict create models [whetau::deck::models $::corner] header [whetau::header::load [whetau::corner::kit_liberty $::corner]] \
        options [whetau::deck::merge_options {}]
}

# Corners of the capture clock from the launch edge on, without their nudges
proc capture_corners {deck} {
    set corners {}
    foreach {- time} [regexp -all -inline -line {^\s*let pc\[\d*[02468]\] = (.*) \+ \d+ \* nudge$} $deck] {
        if {[string match *t1* $time]} {
            lappend corners $time
        }
    }
    return $corners
}

# THE GATE

test paths-sample {every path and edge of the sample lies within the bound of OpenSTA} -body {
    set run [gate]
    puts [dict get $run text]
    list [lmap row [dict get $run comparison rows] {lrange $row 0 2}] [dict get $run comparison misses] \
        [string equal [whetau::read_file [file join $outdir run paths.txt]] "[dict get $run text]\n"]
} -result [list [list {sync setup rise} {sync setup fall} {sync hold rise} {sync hold fall} {gated setup rise} {gated setup fall}] {} 1]

# The searches of this run are the gate's, so the pool takes them from the cache.
test paths-run-miss {a run with a bound below its worst error returns the miss and writes it in its table} -setup {
    set saved $whetau::paths::bound
    set worst [dict get [gate] comparison worst]
    set whetau::paths::bound [expr {abs([lindex $worst end]) / 2.0}]
} -body {
    set run [whetau::paths::run sample [whetau::synth::liberty sample] [file join $outdir miss] \
        -netlist [dict get [gate] netlist] -corner $corner -jobs 2]
    set text [whetau::read_file [file join $outdir miss paths.txt]]
    list [expr {$worst in [dict get $run comparison misses]}] \
        [string match "*\nmiss: [join [lrange $worst 0 2]] [format %+.2f [lindex $worst end]]%*" $text]
} -cleanup {
    set whetau::paths::bound $saved
} -result {1 1}

# HAND CALCULATION

test paths-hand-setup {sync setup rise from the tables: clock-to-Q plus setup at the reported load and slews} -body {
    set liberty [whetau::synth::liberty sample]
    lassign [hand_figures $liberty [reported_load [dict get [gate] log] sync setup rise] setup_rising] tcq setup
    within_ps "sync setup rise" [expr {$tcq + $setup}] [lindex [gate_row sync setup rise] 3]
} -result ok

test paths-hand-hold {sync hold rise from the tables: clock-to-Q less hold at the reported load and slews} -body {
    set liberty [whetau::synth::liberty sample]
    lassign [hand_figures $liberty [reported_load [dict get [gate] log] sync hold rise] hold_rising] tcq hold
    within_ps "sync hold rise" [expr {$tcq - $hold}] [lindex [gate_row sync hold rise] 3]
} -result ok

test paths-hand-faults {the hand figures miss OpenSTA by more than 1 ps with setup and hold swapped or a factor of 2} -body {
    set liberty [whetau::synth::liberty sample]
    set log [dict get [gate] log]
    set setup_sta [lindex [gate_row sync setup rise] 3]
    set hold_sta [lindex [gate_row sync hold rise] 3]
    lassign [hand_figures $liberty [reported_load $log sync setup rise] hold_rising] tcq hold
    lassign [hand_figures $liberty [reported_load $log sync hold rise] setup_rising] - setup
    lmap {hand timed} [list [expr {$tcq + $hold}] $setup_sta [expr {$tcq - $setup}] $hold_sta \
            [expr {2 * $tcq + $setup}] $setup_sta [expr {$tcq + 2 * $setup}] $setup_sta [expr {$tcq - 2 * $hold}] $hold_sta] {
        expr {abs($hand - $timed) > 1e-3}
    }
} -result {1 1 1 1 1}

# COMPARISON

test paths-compare-past {an error of 10.01% in either sign is a miss} -body {
    lmap row [dict get [compared a 110.01 100.0 b 89.99 100.0] misses] {list [lindex $row 0] [format %.2f [lindex $row end]]}
} -result {{a 10.01} {b -10.01}}

test paths-compare-inside {an error of 9.99% in either sign is no miss} -body {
    set comparison [compared a 109.99 100.0 b 90.01 100.0]
    list [dict get $comparison misses] [lmap row [dict get $comparison rows] {format %.2f [lindex $row end]}]
} -result {{} {9.99 -9.99}}

test paths-compare-error-on-spice {the error is taken on the SPICE value} -body {
    format %.2f [lindex [dict get [compared a 0.5 0.4] rows] 0 end]
} -result 25.00

test paths-compare-worst {the largest error is the worst in either order} -body {
    list [lindex [dict get [compared a 1.02 1.0 b 0.97 1.0] worst] 0] [lindex [dict get [compared b 0.97 1.0 a 1.02 1.0] worst] 0] \
        [lindex [dict get [compared a 1.04 1.0 b 0.97 1.0] worst] 0] [lindex [dict get [compared b 0.97 1.0 a 1.04 1.0] worst] 0]
} -result {b b a a}

test paths-compare-tie {of two equal errors the first is the worst} -body {
    list [lindex [dict get [compared a 1.25 1.0 b 1.5 2.0] worst] 0] [lindex [dict get [compared b 1.5 2.0 a 1.25 1.0] worst] 0]
} -result {a b}

test paths-compare-no-spice {an entry without its SPICE result fails} -body {
    whetau::paths::compare [list [entry a 1.0] [entry b 1.0]] [dict create {a setup rise} 1.0]
} -returnCodes error -result {timed path b setup rise: no SPICE result}

test paths-compare-not-number {a SPICE result that is not a number fails} -body {
    compared a 1.0 0.4x
} -returnCodes error -result {timed path a setup rise: OpenSTA '1.0' ns and SPICE '0.4x' ns must be numbers, SPICE not zero}

test paths-compare-zero {a SPICE result of zero fails} -body {
    compared a 1.0 0.0
} -returnCodes error -result {timed path a setup rise: OpenSTA '1.0' ns and SPICE '0.0' ns must be numbers, SPICE not zero}

test paths-compare-nothing {no entries fail} -body {
    whetau::paths::compare {} {}
} -returnCodes error -result {timed paths: nothing to compare}

# OPENSTA LOG READERS

test paths-log-case {the case log resolves to eight entries with OpenSTA's figures} -body {
    lmap entry [resolved [file join $cases sample_report.txt]] {
        list [dict get $entry name] [dict get $entry check] [dict get $entry edge] [format %.6f [dict get $entry sta]]
    }
} -result [list {sync setup rise 0.366869} {sync setup fall 0.426142} {sync hold rise 0.333940} {sync hold fall 0.349894} \
    {latch setup rise 1.047792} {latch setup fall 0.722312} {gated setup rise 0.574434} {gated setup fall 0.614247}]

test paths-log-missing {a missing log fails} -body {
    resolved [file join $outdir no_such.log]
} -returnCodes error -match glob -result {cannot read */no_such.log}

test paths-log-warning {a warning line fails} -body {
    resolved [log_with warning {{@@ net sync path} {"Net meta\n" "Net meta\nWarning: net meta has no driver.\n"}}]
} -returnCodes error -match glob -result {OpenSTA log */warning.log line *: Warning: net meta has no driver.}

test paths-log-outside {a line outside any section fails} -body {
    resolved [log_with outside {{} {"@@ units\n" "Startup text\n@@ units\n"}}]
} -returnCodes error -match glob -result {OpenSTA log */outside.log line 1 is outside any section: Startup text}

test paths-log-unknown-marker {an unknown marker fails} -body {
    resolved [log_with unknown_marker {{} {"@@ net sync out\n" "@@ net sync load\n"}}]
} -returnCodes error -match glob -result {OpenSTA log */unknown_marker.log line *: unknown marker 'net sync load'}

test paths-log-repeated {a check given twice fails} -body {
    resolved [log_with repeated {{} {"@@ check sync hold fall\n" "@@ check sync hold rise\n"}}]
} -returnCodes error -match glob -result {OpenSTA log */repeated.log line * repeats the check sync hold rise}

test paths-log-no-end {a log without its end marker fails} -body {
    resolved [log_with no_end {{} {"@@ end\n" ""}}]
} -returnCodes error -match glob -result {OpenSTA log */no_end.log has no end marker: the run stopped early}

test paths-log-missing-check {a check without its report fails} -body {
    resolved [log_with missing_check {{} {"@@ check gated setup fall\n" "@@ check gated hold fall\n"}}]
} -returnCodes error -result {timed path gated: the OpenSTA log has no setup fall report}

test paths-log-unparsed-row {a report row that does not parse fails} -body {
    resolved [log_with unparsed_row {{@@ check sync setup fall} {{9.573858   slack (MET)} {9.57x858   slack (MET)}}}]
} -returnCodes error -result {timed path sync setup fall: line does not parse:                                        9.57x858   slack (MET)}

test paths-log-unknown-row {a report row the check does not read fails} -body {
    resolved [log_with unknown_row {{@@ check sync setup rise} {{clock reconvergence pessimism} {clock uncertainty}}}]
} -returnCodes error -result {timed path sync setup rise: row 'clock uncertainty' is not one the check reads}

test paths-log-no-slack {a report without its slack fails} -body {
    resolved [log_with no_slack {{@@ check sync hold fall} {"                                       0.349894   slack (MET)\n" ""}}]
} -returnCodes error -result {timed path sync hold fall: the report has no slack}

test paths-log-two-slacks {a report with two slack lines fails} -body {
    resolved [log_with two_slacks {{@@ check sync hold fall} {"   0.349894   slack (MET)\n" "   0.349894   slack (MET)\n   0.349894   slack (MET)\n"}}]
} -returnCodes error -result {timed path sync hold fall: two slack lines}

test paths-log-hold-in-setup {a setup report constrained by a library hold time fails} -body {
    resolved [log_with hold_in_setup {{@@ check gated setup rise} {{library setup time} {library hold time}}}]
} -returnCodes error -result {timed path gated setup rise: the path is constrained by a library hold time}

test paths-log-setup-in-hold {a hold report constrained by a library setup time fails} -body {
    resolved [log_with setup_in_hold {{@@ check sync hold rise} {{library hold time} {library setup time}}}]
} -returnCodes error -result {timed path sync hold rise: the path is constrained by a library setup time}

test paths-log-no-library {a flop report without its library time fails} -body {
    resolved [log_with no_library {{@@ check sync setup rise} {"                          -0.047729    9.952271   library setup time\n" ""}}]
} -returnCodes error -result {timed path sync setup rise: the report has no library time}

test paths-log-wrong-edge {a rise report that reaches the capture pin falling fails} -body {
    resolved [log_with wrong_edge {{@@ check sync setup rise} {{^ _10_/D} {v _10_/D}}}]
} -returnCodes error -result {timed path sync setup rise: the report does not reach _10_/D on a rise edge}

test paths-log-wrong-pin {a report that ends at another pin fails} -body {
    resolved [log_with wrong_pin {{@@ check gated setup fall} {{v _20_/D} {v _20_/DE}}}]
} -returnCodes error -result {timed path gated setup fall: the report does not reach _20_/D on a fall edge}

test paths-log-no-borrow-lines {a latch report without its borrowing lines fails} -body {
    resolved [log_with no_borrow {{@@ check latch setup fall} {"max time borrow                         4.992560\n" "" "actual time borrow                      0.353716\n" ""}}]
} -returnCodes error -result {timed path latch setup fall: a latch capture needs the time borrowing lines, and max_borrow is missing}

test paths-log-no-borrow-block {a latch report without its borrowing block has no library time} -body {
    set text [whetau::read_file [file join $cases sample_report.txt]]
    set first [string first "Time Borrowing Information" $text [string first "@@ check latch setup rise\n" $text]]
    set last [string first "@@ check latch setup fall" $text]
    set path [file join $outdir no_borrow_block.log]
    whetau::write_atomic $path [string replace $text $first [expr {$last - 1}]]
    resolved $path
} -returnCodes error -result {timed path latch setup rise: the report has no library time}

test paths-log-garbled-borrow {a borrowing line that does not parse fails} -body {
    resolved [log_with garbled_borrow {{@@ check latch setup rise} {{actual time borrow                      0.341008} {actual time borrow                      0.34x008}}}]
} -returnCodes error -result {timed path latch setup rise: borrowing line does not parse: actual time borrow                      0.34x008}

test paths-log-two-points {a delay with two decimal points fails as not a number} -body {
    resolved [log_with two_points {{@@ check sync setup rise} {{0.319140 ^ _11_/Q} {0.3.19140 ^ _11_/Q}}}]
} -returnCodes error -match glob -result {timed path sync setup rise: '0.3.19140' is not a number: *}

test paths-log-two-points-borrow {a borrowing figure with two decimal points fails as not a number} -body {
    resolved [log_with two_points_borrow {{@@ check latch setup rise} {{actual time borrow                      0.341008} {actual time borrow                      0.3.1008}}}]
} -returnCodes error -result {timed path latch setup rise: '0.3.1008' is not a number: actual time borrow                      0.3.1008}

test paths-log-time-unit {a time unit other than 1ns fails} -body {
    resolved [log_with time_unit {{@@ units} {{ time 1ns} { time 1ps}}}]
} -returnCodes error -match glob -result {OpenSTA log */time_unit.log: OpenSTA reports time in 1ps, not 1ns}

test paths-log-capacitance-unit {a capacitance unit other than 1pF fails} -body {
    resolved [log_with capacitance_unit {{@@ units} {{ capacitance 1pF} { capacitance 1fF}}}]
} -returnCodes error -match glob -result {OpenSTA log */capacitance_unit.log: OpenSTA reports capacitance in 1fF, not 1pF}

test paths-log-no-units {a log without its units fails} -body {
    resolved [log_with no_units {{@@ units} {" time 1ns\n" "" " capacitance 1pF\n" ""}}]
} -returnCodes error -match glob -result {OpenSTA log */no_units.log: OpenSTA reports time in no unit, not 1ns}

test paths-log-load-line {a net report whose load line does not parse fails} -body {
    resolved [log_with load_line {{@@ net gated path} {{_08_/A input (sky130_fd_sc_hd__xnor2_1) 0.004339-0.004677} {_08_/A input (sky130_fd_sc_hd__xnor2_1) 0.004339-0.0046x7}}}]
} -returnCodes error -result {timed path gated, net count[3]: load line does not parse:  _08_/A input (sky130_fd_sc_hd__xnor2_1) 0.004339-0.0046x7}

test paths-log-no-total {a net report without its total capacitance fails} -body {
    resolved [log_with no_total {{@@ net sync out} {" Total capacitance: 0.005000\n" ""}}]
} -returnCodes error -result {timed path sync, net synced: no total capacitance or no load pins in the net report}

test paths-log-unreached {a launch net that does not reach the capture pin fails} -body {
    resolved [log_with unreached {{@@ net sync path} {{_10_/D input} {_10_/DE input}}}]
} -returnCodes error -result {timed path sync: the launch net reaches _10_/D 0 times}

# RESOLVED PATHS

test paths-resolve-loads {the loads are the launch net's other pins and the capture net's total, in fF} -body {
    set rows {}
    foreach entry [resolved [file join $cases sample_report.txt]] {
        lappend rows [list [dict get $entry name] [format %.3f [expr {1e3 * [dict get $entry path_load]}]] \
            [format %.3f [expr {1e3 * [dict get $entry out_load]}]]]
    }
    lsort -unique $rows
} -result {{gated 9.677 5.000} {latch 5.000 5.000} {sync 0.000 5.000}}

test paths-resolve-clocks {the gated path's launch clock comes from the clock gate, the others from the port} -body {
    lmap name {sync latch gated} {
        set entry [case_entry $name setup rise]
        list $name [dict get $entry launch_clock driver] [dict get $entry launch_clock cell] [dict get $entry capture_clock driver]
    }
} -result {{sync port clk port} {latch port clk port} {gated clock_gate sky130_fd_sc_hd__dlclkp_2 port}}

test paths-resolve-latch {a latch's least period is the period less twice the borrowing left} -body {
    lmap edge {rise fall} {
        set entry [case_entry latch setup $edge]
        set figures [dict get $entry figures]
        set expected [expr {$whetau::sta::period - 2.0 * ([dict get $figures max_borrow] - [dict get $figures actual_borrow])}]
        list [format %.6f [dict get $entry sta]] [expr {abs([dict get $entry sta] - $expected) < 1e-9}]
    }
} -result {{1.047792 1} {0.722312 1}}

test paths-figure-latch {the latch figure with unequal borrowing figures} -body {
    whetau::paths::sta_figure {max_borrow 4.0 actual_borrow 1.0 slack 0.0} latch setup 10.0 here
} -result 4.0

test paths-figure-flop {a flop's least period is the period less the slack, a hold figure the slack} -body {
    list [whetau::paths::sta_figure {slack 9.6} ff setup 10.0 here] [whetau::paths::sta_figure {slack 0.3} ff hold 10.0 here]
} -result {0.40000000000000036 0.3}

# DECKS

test paths-deck-flop {a flop's setup deck has no capture edge at the launch edge} -body {
    capture_corners [whetau::paths::deck [case_entry sync setup rise] $corner [deck_context]]
} -result {{t1 + x - rclk / 2} {t1 + x + rclk / 2}}

test paths-deck-latch {a latch's setup deck opens the capture at the launch edge and closes it half a period later} -setup {
    latch_netlist
} -body {
    capture_corners [whetau::paths::deck [case_entry latch setup rise] $corner [deck_context]]
} -result {{t1 - rclk / 2} {t1 + rclk / 2} {t1 + x / 2 - rclk / 2} {t1 + x / 2 + rclk / 2}}

test paths-deck-half {a half-duty flop deck has the capture edge at the launch edge} -body {
    capture_corners [whetau::paths::deck [case_entry sync setup fall] $corner [deck_context] half]
} -result {{t1 - rclk / 2} {t1 + rclk / 2} {t1 + x / 2 - rclk / 2} {t1 + x / 2 + rclk / 2} {t1 + x - rclk / 2} {t1 + x + rclk / 2}}

test paths-deck-duty {a duty other than short or half fails} -body {
    whetau::paths::deck [case_entry sync setup rise] $corner [deck_context] full
} -returnCodes error -result {timed path sync: duty 'full' is neither short nor half}

test paths-deck-filled {every placeholder of every deck is filled but the pool's nonce} -setup {
    latch_netlist
} -body {
    set context [deck_context]
    set left {}
    foreach entry [resolved [file join $cases sample_report.txt]] {
        foreach duty [expr {[dict get $entry check] eq "setup" ? {short half} : {short}}] {
            set deck [whetau::paths::deck $entry $corner $context $duty]
            lappend left [lsort -unique [regexp -all -inline {@\w+@} $deck]] [regexp -all -line {=\s*$} $deck]
        }
    }
    lsort -unique $left
} -result {0 @NONCE@}

test paths-deck-gate {a path behind the clock gate drives the launch clock through the gate with its enable high} -body {
    set deck [whetau::paths::deck [case_entry gated setup rise] $corner [deck_context]]
    regexp -all -inline -line {^(?:xlaunch_gate|xlaunch|claunch_gate) .*$} $deck
} -result [list {xlaunch_gate lclk vpwr vgnd vgnd vpwr vpwr lclk_gated sky130_fd_sc_hd__dlclkp_2} \
    {xlaunch lclk_gated data vgnd vgnd vpwr vpwr path sky130_fd_sc_hd__dfxtp_2} {claunch_gate lclk_gated 0 5.0250000000000002e-15}]

# PREDICTED BRACKET
# With OpenSTA's figure doubled, both predicted ends pass, so the search falls back once to the
# window's failing end and must close on the same boundary as the gate's search.
test paths-bracket-fallback {a predicted bracket that does not hold falls back and finds the same boundary} -body {
    set entry [lindex [gate_entries] 0]
    set entry [dict replace $entry sta [expr {2 * [dict get $entry sta]}]]
    set job [whetau::paths::job sample $entry $corner [deck_context]]
    set figures [whetau::pool::figures_of [whetau::pool::run [list $job] -jobs 1 -label fallback] $job "fallback"]
    set gate [lindex [gate_row sync setup rise] 4]
    list [dict get $figures fallbacks] [dict get $figures bracket] [dict get $figures converged] \
        [expr {abs([dict get $figures pass_end] * 1e9 - $gate) <= 1e-3}]
} -result {1 1 1 1}

# KNOWN WEAKNESS

test paths-sync-half-duty {sync setup with a half-duty capture clock lies within the bound of OpenSTA} -body {
    set context [deck_context]
    set entries {}
    set jobs {}
    foreach entry [gate_entries] {
        if {[dict get $entry name] eq "sync" && [dict get $entry check] eq "setup"} {
            lappend entries $entry
            lappend jobs [whetau::paths::job sample $entry $corner $context half]
        }
    }
    set results [whetau::pool::run $jobs -jobs 2 -label "half duty"]
    set spice {}
    foreach job $jobs entry $entries {
        set figures [whetau::pool::figures_of $results $job "half duty"]
        if {[dict get $figures bracket] != 1 || [dict get $figures converged] != 1} {
            error "half duty [dict get $entry edge]: the search did not bracket or close: $figures"
        }
        dict set spice [list sync setup [dict get $entry edge]] [expr {[dict get $figures pass_end] * 1e9}]
    }
    set comparison [whetau::paths::compare $entries $spice]
    puts [whetau::paths::text $comparison]
    dict get $comparison misses
} -result {}

cleanupTests
