source [file join [file dirname [info script]] common.tcl]
source [file join $::whetau_root sta sta.tcl]

set cases [file join $::whetau_root tests cases sta]
set outdir [whetau::builddir tests sta]
file delete -force $outdir
set dfxtp sky130_fd_sc_hd__dfxtp_2
set flop_checks [dict create $dfxtp {D {setup hold}}]
set ours_name whetau_tt_025C_1v80
set kit_name sky130_fd_sc_hd__tt_025C_1v80

source [file join $::whetau_root tests liberty_edit.tcl]

# a copy of the sample Liberty under build/tests/sta, after an edit that must change it
proc copy_of {name edit} {
    edited_liberty [whetau::synth::require [whetau::synth::liberty sample] sample] $::outdir $name $edit
}

proc timed {name liberty {netlist ""} {design sample} {left_out {}}} {
    whetau::sta::run $design $liberty [file join $::outdir $name] $netlist "" $left_out
}

# A copy of a case log after edits. Each edit is a marker and string map pairs, applied from
# that marker line to the next marker, or to the whole log where the marker is empty.
proc log_with {name file edits} {
    set text [whetau::read_file [file join $::cases $file]]
    set original $text
    foreach {marker pairs} $edits {
        if {$marker eq ""} {
            set text [string map $pairs $text]
            continue
        }
        set first [string first "$marker\n" $text]
        if {$first < 0} {
            error "no marker '$marker' in $file"
        }
        set last [string first "\n@@ " $text [expr {$first + 1}]]
        set part [string range $text $first $last]
        set text [string replace $text $first $last [string map $pairs $part]]
    }
    if {$text eq $original} {
        error "the edits of $name left $file as it was"
    }
    set path [file join $::outdir $name.log]
    whetau::write_atomic $path $text
    return $path
}

proc flop_check {path {expected {}}} {
    if {$expected eq ""} {
        set expected [list $::dfxtp 1]
    }
    whetau::sta::check [whetau::sta::parse_log $path] $::flop_checks $expected $::ours_name $::kit_name
}

proc kinds_section {path section cell kind} {
    set report [whetau::sta::parse_log $path]
    whetau::sta::check_section $section [dict get $report sections $section] $cell $kind
}

# The sample design timed once for the SDF tests, and a read-back of an SDF text on its netlist
proc sample_sdf {} {
    if {![info exists ::sample_sdf]} {
        set ::sample_sdf [timed sdf [whetau::synth::liberty sample]]
    }
    return $::sample_sdf
}

proc read_back {name text} {
    set run [sample_sdf]
    set sdf [file join $::outdir sdf_$name.sdf]
    whetau::write_atomic $sdf $text
    set back [whetau::sta::read_back $sdf [whetau::synth::liberty sample] [file join $::outdir sdf kit_combinational.lib] \
        [dict get $run netlist] whetau_sample [file join $::outdir sdf_$name]]
    set arcs [whetau::sta::check_arcs [whetau::sta::parse_log [dict get $run log]] [whetau::sta::checks sample]]
    whetau::sta::check_annotation [dict get $back report] $sdf $arcs
}

# The written SDF with the DELAY or TIMINGCHECK group of the first dfxtp_2 taken out, or with that
# instance renamed
proc first_flop {} {
    set text [whetau::read_file [dict get [sample_sdf] sdf]]
    set cell [string first {(CELLTYPE "sky130_fd_sc_hd__dfxtp_2")} $text]
    if {$cell < 0 || ![regexp -start $cell {\(INSTANCE ([^)\s]+)\)} $text -> instance]} {
        error "no dfxtp_2 instance in the SDF"
    }
    return [list $text $cell $instance]
}

proc without_group {group} {
    lassign [first_flop] text cell
    set first [string first "  ($group\n" $text $cell]
    set last [string first "\n  )\n" $text $first]
    if {$first < 0 || $last < 0} {
        error "no $group group in the first dfxtp_2 of the SDF"
    }
    return [string replace $text $first [expr {$last + 4}]]
}

proc renamed_flop {name} {
    lassign [first_flop] text cell instance
    set first [string first "(INSTANCE $instance)" $text $cell]
    return [string replace $text $first [expr {$first + [string length "(INSTANCE $instance)"] - 1}] "(INSTANCE $name)"]
}

proc annotation_check {path {arcs {setup 12 hold 12}}} {
    whetau::sta::check_annotation [whetau::sta::parse_annotation $path] sample.sdf $arcs
}

set sample_annotation {{cell arcs} 30 {internal net arcs} 22 {net arcs from primary inputs} 14 {net arcs to primary outputs} 10 {cell setup arcs} 12 {cell hold arcs} 12}

# CHECKS OF EACH DESIGN

test sta-checks {setup and hold on every constrained pin of the cell table} -body {
    whetau::sta::checks flops
} -result [dict create sky130_fd_sc_hd__dfxtp_2 {D {setup hold}} sky130_fd_sc_hd__dfrtp_4 {D {setup hold}} \
    sky130_fd_sc_hd__sdfxtp_1 {D {setup hold} SCD {setup hold} SCE {setup hold}} \
    sky130_fd_sc_hd__edfxtp_1 {D {setup hold} DE {setup hold}} sky130_fd_sc_hd__dlxtp_1 {D {setup hold}} \
    sky130_fd_sc_hd__dlclkp_2 {GATE {setup hold}}]

test sta-checks-sample {the sample design is checked on the pins of its own cells only} -body {
    whetau::sta::checks sample
} -result [dict create sky130_fd_sc_hd__dfxtp_2 {D {setup hold}} sky130_fd_sc_hd__dlclkp_2 {GATE {setup hold}}]

# THE SAMPLE ON ITS LIBERTY

test sta-sample-design {every cell kind of the sample is timed, with the check OpenSTA reports for each} -body {
    set rows {}
    dict for {key entry} [dict get [timed design [whetau::synth::liberty sample]] summary] {
        lappend rows [list {*}$key [dict get $entry constraint] [lindex [dict get $entry endpoint] 1]]
    }
    join [lsort $rows] \n
} -result [join [lsort {
    {sky130_fd_sc_hd__dfxtp_2 D setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__dfxtp_2 D hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__dlclkp_2 GATE setup {library setup time} clock}
    {sky130_fd_sc_hd__dlclkp_2 GATE hold {library hold time} clock}
}] \n]

test sta-sample-log-clean {the log of the sample has no warning and a report for each check and edge} -body {
    set text [whetau::read_file [dict get [timed clean [whetau::synth::liberty sample]] log]]
    list [regexp -all -nocase {warning} $text] [regexp -all -line {^@@ check \S+ (setup|hold) (rise|fall)$} $text]
} -result {0 48}

test sta-command-sample {the command line times the sample design on its default Liberty} -body {
    set output [exec [info nameofexecutable] [file join $::whetau_root sta sta.tcl] -design sample \
        -out [file join $outdir command_sample] 2>@1]
    lsort [lmap line [lsearch -all -inline -regexp [split $output \n] {^sky130_fd_sc_hd__}] {lrange $line 0 2}]
} -result [lsort {
    {sky130_fd_sc_hd__dfxtp_2 D setup} {sky130_fd_sc_hd__dfxtp_2 D hold}
    {sky130_fd_sc_hd__dlclkp_2 GATE setup} {sky130_fd_sc_hd__dlclkp_2 GATE hold}
}]

# PLANTED LIBERTY FAULTS

test sta-no-setup-group {our Liberty without the D setup of dfxtp_2 leaves that check with no constraint} -body {
    timed no_setup [copy_of no_setup {without_timing sky130_fd_sc_hd__dfxtp_2 D setup_rising {}}]
} -returnCodes error -match glob -result {OpenSTA: */D setup rise has no constraint (No paths found); */D setup fall has no constraint*}

test sta-no-gate-rise-table {a clock gate setup without its rise table fails on the rising edge only} -body {
    set code [catch {timed no_gate_rise [copy_of no_gate_rise {without_timing sky130_fd_sc_hd__dlclkp_2 GATE setup_rising rise_constraint}]} message]
    list $code [string match {OpenSTA: clock_gate/GATE setup rise has no constraint*} $message] \
        [string match {*GATE setup fall*} $message] [string match {*/D *} $message]
} -result {1 1 0 0}

test sta-no-gate-hold {the clock gate without its GATE hold fails} -body {
    timed no_gate_hold [copy_of no_gate_hold {without_timing sky130_fd_sc_hd__dlclkp_2 GATE hold_rising {}}]
} -returnCodes error -match glob -result {OpenSTA: clock_gate/GATE hold rise has no constraint (No paths found); clock_gate/GATE hold fall has no constraint (No paths found)}

# TABLES LEFT OUT OF THE LIBERTY
# A table that the off-grid check left out of the Liberty is named to the run, which then expects
# its check without a constraint and says so in the summary; every other check stays as it was.
test sta-left-out-edge {a left-out rise table leaves the check's fall edge timed and names the rise edge} -body {
    set result [timed left_rise [copy_of left_rise {without_timing sky130_fd_sc_hd__dlclkp_2 GATE setup_rising rise_constraint}] \
        "" sample {{sky130_fd_sc_hd__dlclkp_2 GATE setup rise}}]
    set entry [dict get $result summary {sky130_fd_sc_hd__dlclkp_2 GATE setup}]
    list [dict get $entry constraint] [dict get $entry left_out] [string is double -strict [dict get $entry slack]] \
        [dict get $result summary {sky130_fd_sc_hd__dfxtp_2 D setup} constraint]
} -result {{library setup time} rise 1 {library setup time}}

test sta-left-out-group {a timing group left out whole is named, and the annotation counts one arc fewer a cell} -body {
    set result [timed left_group [copy_of left_group {without_timing sky130_fd_sc_hd__dlclkp_2 GATE hold_rising {}}] \
        "" sample {{sky130_fd_sc_hd__dlclkp_2 GATE hold rise} {sky130_fd_sc_hd__dlclkp_2 GATE hold fall}}]
    set entry [dict get $result summary {sky130_fd_sc_hd__dlclkp_2 GATE hold}]
    set gates [dict get [whetau::synth::expected sample] sky130_fd_sc_hd__dlclkp_2]
    list [dict get $entry constraint] [dict get $entry left_out] [dict get $entry slack] \
        [expr {[dict get $result annotation {cell setup arcs}] - [dict get $result annotation {cell hold arcs}] == $gates}]
} -result {{left out of the Liberty} {fall rise} {} 1}

test sta-left-out-present {a table named as left out that the Liberty still holds fails} -body {
    timed left_present [whetau::synth::liberty sample] "" sample {{sky130_fd_sc_hd__dlclkp_2 GATE setup rise}}
} -returnCodes error -match glob -result {OpenSTA: clock_gate/GATE setup rise is left out of the Liberty, but OpenSTA reports its constraint}

test sta-left-out-other {a missing table that is not named as left out still fails} -body {
    set code [catch {timed left_other [copy_of left_other {without_timing sky130_fd_sc_hd__dlclkp_2 GATE setup_rising rise_constraint}] \
        "" sample {{sky130_fd_sc_hd__dlclkp_2 GATE setup fall}}} message]
    list $code [string match {*GATE setup rise has no constraint*} $message] [string match {*GATE setup fall is left out of the Liberty, but OpenSTA reports its constraint*} $message]
} -result {1 1 1}

test sta-left-out-garbled {a left-out item that is not {CELL PIN setup|hold rise|fall} fails} -body {
    timed left_garbled [whetau::synth::liberty sample] "" sample {{sky130_fd_sc_hd__dlclkp_2 GATE setup rising}}
} -returnCodes error -match glob -result {*a left-out table must be given as {CELL PIN setup|hold rise|fall}, got 'sky130_fd_sc_hd__dlclkp_2 GATE setup rising'*}

test sta-missing-liberty {a missing Liberty of the flop design asks for make characterise} -body {
    timed missing [file join $outdir no_such.lib] "" flops
} -returnCodes error -match glob -result {our Liberty */no_such.lib is missing: run make characterise first}

test sta-missing-sample-liberty {a missing Liberty of the sample design asks for make sample} -body {
    timed missing_sample [file join $outdir no_such.lib]
} -returnCodes error -match glob -result {our Liberty */no_such.lib is missing: run make sample first}

test sta-garbled-liberty {a Liberty cut short fails in OpenSTA on a good netlist} -body {
    set netlist [dict get [whetau::synth::run sample [whetau::synth::liberty sample] [file join $outdir garbled_synth]] netlist]
    timed garbled [copy_of garbled {apply {text {string range $text 0 [expr {[string length $text] / 2}]}}}] $netlist
} -returnCodes error -match glob -result {OpenSTA failed on *garbled.lib: Error: *}

test sta-kit-flop {a netlist with a kit flop fails before OpenSTA runs} -body {
    set netlist [dict get [whetau::synth::run sample [whetau::synth::liberty sample] [file join $outdir kit_flop_synth]] netlist]
    set text [whetau::read_file $netlist]
    set first [string first "sky130_fd_sc_hd__dfxtp_2 " $text]
    set edited [file join $outdir kit_flop.v]
    whetau::write_atomic $edited [string replace $text $first [expr {$first + 23}] sky130_fd_sc_hd__dfxtp_1]
    set code [catch {timed kit_flop [whetau::synth::liberty sample] $edited} message]
    list $code [string match {mapped netlist: flop or latch mapped to the kit's sky130_fd_sc_hd__dfxtp_1 *} $message] \
        [file exists [file join $outdir kit_flop sta.log]]
} -result {1 1 0}

test sta-no-sta {a run without OpenSTA on the PATH fails} -setup {
    set netlist [dict get [whetau::synth::run sample [whetau::synth::liberty sample] [file join $outdir no_sta_synth]] netlist]
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory empty_path]
} -body {
    timed no_sta [whetau::synth::liberty sample] $netlist
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {OpenSTA failed on *: couldn't execute "sta": no such file or directory (log *)}

test sta-command-missing {the command line fails with the make characterise hint} -body {
    set code [catch {exec [info nameofexecutable] [file join $::whetau_root sta sta.tcl] \
        -liberty [file join $outdir no_such.lib] -out [file join $outdir command] 2>@1} output]
    list $code [string match "sta: our Liberty *no_such.lib is missing: run make characterise first*" $output]
} -result {1 1}

# SDF OF THE SAMPLE

test sdf-sample {the sample's SDF reads back with every arc and check annotated} -body {
    set run [sample_sdf]
    list [file tail [dict get $run sdf]] [dict get $run annotation]
} -result [list whetau_sample.sdf $sample_annotation]

test sdf-stable {the SDF carries no date and no program version} -body {
    regexp -all -line {^\s*\((DATE|VERSION) } [whetau::read_file [dict get [sample_sdf] sdf]]
} -result 0

test sdf-command {the command line prints the annotated counts and the SDF} -body {
    set output [exec [info nameofexecutable] [file join $::whetau_root sta sta.tcl] -design sample \
        -out [file join $outdir command_sdf] 2>@1]
    set lines [split $output \n]
    set first [lsearch -exact $lines [format "%-32s %s" "SDF arcs" annotated]]
    list [lrange $lines [expr {$first + 1}] [expr {$first + 6}]] [string match *command_sdf/whetau_sample.sdf [lindex $lines end]]
} -result [list [lmap {row count} $sample_annotation {format "%-32s %s" $row $count}] 1]

test sdf-missing {a missing SDF fails before OpenSTA reads it} -body {
    whetau::sta::read_back [file join $outdir no_such.sdf] [whetau::synth::liberty sample] "" [file join $outdir no_such.v] \
        whetau_sample [file join $outdir sdf_missing]
} -returnCodes error -match glob -result {SDF */no_such.sdf is missing}

test sdf-empty {an empty SDF fails} -body {
    read_back empty "\n"
} -returnCodes error -match glob -result {SDF */sdf_empty.sdf is empty}

test sdf-cut-short {an SDF cut in half fails in OpenSTA} -body {
    set text [whetau::read_file [dict get [sample_sdf] sdf]]
    read_back cut [string range $text 0 [expr {[string length $text] / 2}]]
} -returnCodes error -match glob -result {OpenSTA could not read back the SDF */sdf_cut.sdf: Error: * syntax error (log */sdf.log)}

test sdf-broken-token {an SDF with a misspelt keyword fails in OpenSTA} -body {
    set text [whetau::read_file [dict get [sample_sdf] sdf]]
    read_back token [string map {(TIMINGCHECK (TIMINGCHEK} $text]
} -returnCodes error -match glob -result {OpenSTA could not read back the SDF */sdf_token.sdf: Error: * syntax error (log */sdf.log)}

test sdf-no-cell-delay {an SDF without the delays of one flop leaves its clock-to-Q unannotated} -body {
    set instance [lindex [first_flop] 2]
    set code [catch {read_back no_delay [without_group DELAY]} message]
    list $code [string equal $message "SDF [file join $outdir sdf_no_delay.sdf]: not annotated: delay $instance/CLK -> $instance/Q"]
} -result {1 1}

test sdf-no-cell-checks {an SDF without the timing checks of one flop leaves its setup and hold unannotated} -body {
    set instance [lindex [first_flop] 2]
    set code [catch {read_back no_checks [without_group TIMINGCHECK]} message]
    list $code [string equal $message "SDF [file join $outdir sdf_no_checks.sdf]: not annotated: hold $instance/CLK -> $instance/D; setup $instance/CLK -> $instance/D"]
} -result {1 1}

test sdf-unknown-instance {an SDF naming an instance the netlist lacks fails on OpenSTA's warning} -body {
    read_back unknown [renamed_flop nosuch]
} -returnCodes error -match glob -result {OpenSTA log */sdf.log line *: Warning *instance nosuch not found.}

# LOG CHECKS ON CASES

test log-flop {the flop case passes with its constraint lines and least slacks} -body {
    flop_check [file join $cases flop_report.txt]
} -result [dict create \
    [list $dfxtp D setup] {slack 9.460 constraint {library setup time} endpoint {rising edge-triggered flip-flop clocked by clk}} \
    [list $dfxtp D hold] {slack 0.400 constraint {library hold time} endpoint {rising edge-triggered flip-flop clocked by clk}}]

test log-latch-borrow {a latch setup with time borrowing passes at zero slack} -body {
    kinds_section [file join $cases kinds_report.txt] {_3_/D setup rise} sky130_fd_sc_hd__dlxtp_1 latch
} -result {slack 0.000 constraint {library setup time (time borrowing)}}

test log-gate-hold {the clock gate hold is a clock gating-check end-point} -body {
    kinds_section [file join $cases kinds_report.txt] {gate/GATE hold rise} sky130_fd_sc_hd__dlclkp_2 statetable
} -result {slack 2.100 constraint {library hold time}}

test log-latch-as-flop {a latch report read as a flop's fails on its endpoint} -body {
    kinds_section [file join $cases kinds_report.txt] {_3_/D setup rise} sky130_fd_sc_hd__dlxtp_1 ff
} -returnCodes error -result {_3_/D setup rise: endpoint is '_3_ (positive level-sensitive latch clocked by clk)', expected '_3_ (rising edge-triggered flip-flop clocked by clk)'}

test log-violated {a slack just below zero fails} -body {
    flop_check [log_with violated flop_report.txt {{@@ check _1_/D setup rise} {{9.550   slack (MET)} {-0.001   slack (VIOLATED)}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise is violated (slack -0.001 ns)}

test log-negative-met {a negative slack marked MET fails} -body {
    flop_check [log_with negative_met flop_report.txt {{@@ check _1_/D hold fall} {{0.400   slack (MET)} {-0.001   slack (MET)}}}]
} -returnCodes error -result {OpenSTA: _1_/D hold fall is violated (slack -0.001 ns)}

test log-no-setup-line {a setup report without its library setup time has no constraint} -body {
    flop_check [log_with no_setup_line flop_report.txt {{@@ check _1_/D setup fall} {{  -0.200    9.800   library setup time
} {}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup fall has no constraint: 0 library setup time lines, 0 library hold time lines}

test log-hold-line-in-setup {a setup report constrained by a hold time fails} -body {
    flop_check [log_with hold_in_setup flop_report.txt {{@@ check _1_/D setup rise} {{library setup time} {library hold time}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise has no constraint: 0 library setup time lines, 1 library hold time lines}

test log-no-paths {No paths found fails as a check with no constraint} -body {
    set text [whetau::read_file [file join $cases flop_report.txt]]
    set first [string first "@@ check _1_/D hold rise\n" $text]
    set last [string first "@@ check _1_/D hold fall" $text]
    set path [file join $outdir no_paths.log]
    whetau::write_atomic $path [string replace $text $first [expr {$last - 1}] "@@ check _1_/D hold rise\nNo paths found.\n"]
    flop_check $path
} -returnCodes error -result {OpenSTA: _1_/D hold rise has no constraint (No paths found)}

test log-missing-section {a check without its report fails} -body {
    set text [whetau::read_file [file join $cases flop_report.txt]]
    set first [string first "@@ check _1_/D hold fall\n" $text]
    set last [string first "@@ end" $text]
    set path [file join $outdir missing_section.log]
    whetau::write_atomic $path [string replace $text $first [expr {$last - 1}]]
    flop_check $path
} -returnCodes error -result {OpenSTA: no report for _1_/D hold fall}

test log-wrong-endpoint {a falling-edge flop endpoint fails} -body {
    flop_check [log_with endpoint flop_report.txt {{@@ check _1_/D setup rise} {{Endpoint: _1_ (rising} {Endpoint: _1_ (falling}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise: endpoint is '_1_ (falling edge-triggered flip-flop clocked by clk)', expected '_1_ (rising edge-triggered flip-flop clocked by clk)'}

test log-wrong-path-type {a setup report of a min path fails} -body {
    flop_check [log_with path_type flop_report.txt {{@@ check _1_/D setup rise} {{Path Type: max} {Path Type: min}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise: path type is min, not max}

test log-wrong-edge {a rise report that reaches the pin falling fails} -body {
    flop_check [log_with wrong_edge flop_report.txt {{@@ check _1_/D setup rise} {{^ _1_/D (} {v _1_/D (}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise: the path does not reach _1_/D (sky130_fd_sc_hd__dfxtp_2) on a rise edge}

test log-two-slacks {a report with two slack lines fails} -body {
    flop_check [log_with two_slacks flop_report.txt {{@@ check _1_/D hold rise} {{0.400   slack (MET)} "0.400   slack (MET)\n            0.300   slack (MET)"}}]
} -returnCodes error -result {OpenSTA: _1_/D hold rise: the report needs one slack line, has 2}

test log-unparsed-row {a row whose delay does not parse fails} -body {
    flop_check [log_with unparsed flop_report.txt {{@@ check _1_/D setup rise} {{   0.050    0.350 ^ _2_/Y} {   0.0x0    0.350 ^ _2_/Y}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise: line does not parse:    0.0x0    0.350 ^ _2_/Y (sky130_fd_sc_hd__nand2_1)}

test log-unknown-row {a row with a description the check does not know fails} -body {
    flop_check [log_with unknown_row flop_report.txt {{@@ check _1_/D setup rise} {{   0.000   10.000   clock reconvergence pessimism} {   0.000   10.000   clock uncertainty}}}]
} -returnCodes error -result {OpenSTA: _1_/D setup rise: line does not parse:    0.000   10.000   clock uncertainty}

test log-no-head {a report without its Path Type line fails} -body {
    flop_check [log_with no_head flop_report.txt {{@@ check _1_/D hold fall} {"Path Type: min\n" {}}}]
} -returnCodes error -result {OpenSTA: _1_/D hold fall: the report needs one Path Type line}

test log-warning {a warning line anywhere fails} -body {
    whetau::sta::parse_log [log_with warning flop_report.txt {{@@ check_setup} {{@@ check_setup} "@@ check_setup\nWarning: no clocks defined."}}]
} -returnCodes error -match glob -result {OpenSTA log *warning.log line 4: Warning: no clocks defined.}

test log-check-setup {a finding of check_setup fails} -body {
    flop_check [log_with check_setup flop_report.txt {{@@ check_setup} {{@@ check_setup} "@@ check_setup\nThere are 2 unconstrained endpoints."}}]
} -returnCodes error -result {check_setup: There are 2 unconstrained endpoints.}

test log-no-end {a log without its end marker fails} -body {
    whetau::sta::parse_log [log_with no_end flop_report.txt {{} {{@@ end} {}}}]
} -returnCodes error -match glob -result {OpenSTA log *no_end.log has no end marker: the run stopped early}

test log-after-end {text after the end marker fails} -body {
    whetau::sta::parse_log [log_with after_end flop_report.txt {{} {{@@ end} "@@ end\nslack 1.0"}}]
} -returnCodes error -match glob -result {OpenSTA log *after_end.log line * follows the end: slack 1.0}

test log-unknown-marker {an unknown marker fails} -body {
    whetau::sta::parse_log [log_with unknown_marker flop_report.txt {{} {{@@ check_setup} {@@ check_timing}}}]
} -returnCodes error -match glob -result {OpenSTA log *unknown_marker.log line 3: unknown marker 'check_timing'}

test log-outside {a line before the first marker fails} -body {
    whetau::sta::parse_log [log_with outside flop_report.txt {{} {{@@ cell _1_ } "Startup text\n@@ cell _1_ "}}]
} -returnCodes error -match glob -result {OpenSTA log *outside.log line 1 is outside any section: Startup text}

test log-repeated {a section given twice fails} -body {
    whetau::sta::parse_log [log_with repeated flop_report.txt {{} {{@@ check _1_/D hold fall} {@@ check _1_/D hold rise}}}]
} -returnCodes error -match glob -result {OpenSTA log *repeated.log line * repeats the section _1_/D hold rise}

test log-foreign-link {our cell linked to the kit library fails} -body {
    flop_check [log_with foreign flop_report.txt {{} {{@@ cell _1_ whetau_tt_025C_1v80/} {@@ cell _1_ sky130_fd_sc_hd__tt_025C_1v80/}}}]
} -returnCodes error -result {OpenSTA: _1_ links to sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2, not to our whetau_tt_025C_1v80}

test log-unknown-library {a cell of a third library fails} -body {
    flop_check [log_with third flop_report.txt {{} {{@@ cell _2_ sky130_fd_sc_hd__tt_025C_1v80/} {@@ cell _2_ nolib/}}}]
} -returnCodes error -result {OpenSTA: _2_ links to nolib/sky130_fd_sc_hd__nand2_1, neither ours nor the kit's}

test log-one-short {one instance fewer than expected fails} -body {
    flop_check [file join $cases flop_report.txt] [list $dfxtp 2]
} -returnCodes error -result {OpenSTA: 1 instances of sky130_fd_sc_hd__dfxtp_2 in OpenSTA, expected 2}

test log-unexpected-report {a report for a pin with no check fails} -body {
    flop_check [log_with unexpected flop_report.txt {{@@ check _1_/D hold fall} {{@@ check _1_/D hold fall} {@@ check _1_/Q hold fall}}}]
} -returnCodes error -result {OpenSTA: unexpected report _1_/Q hold fall; no report for _1_/D hold fall}

test log-missing {a missing log fails} -body {
    whetau::sta::parse_log [file join $outdir no_such.log]
} -returnCodes error -match glob -result {cannot read *no_such.log}

# SDF LOG CHECKS ON CASES

test sdf-log-clean {the sample's read-back case passes with the annotated count of every row} -body {
    annotation_check [file join $cases sdf_report.txt]
} -result $sample_annotation

test sdf-log-one-unannotated {one unannotated cell arc fails and is named} -body {
    annotation_check [log_with one_unannotated sdf_report.txt {{@@ delay} {
        {cell arcs                            30          30           0} {cell arcs                            30          29           1}
        {                                     76          76           0} {                                     76          75           1}
        "Unannotated Arcs\n" "Unannotated Arcs\n delay              _10_/CLK -> _10_/Q \n"}}]
} -returnCodes error -result {SDF sample.sdf: not annotated: delay _10_/CLK -> _10_/Q}

test sdf-log-one-check-unannotated {one unannotated hold check fails and is named} -body {
    annotation_check [log_with one_check sdf_report.txt {{@@ check} {
        {cell hold arcs                       12          12           0} {cell hold arcs                       12          11           1}
        {                                     24          24           0} {                                     24          23           1}
        "Unannotated Arcs\n" "Unannotated Arcs\n hold               _10_/CLK -> _10_/D \n"}}]
} -returnCodes error -result {SDF sample.sdf: not annotated: hold _10_/CLK -> _10_/D}

test sdf-log-setup-more {a design with one setup arc more than OpenSTA counts fails} -body {
    annotation_check [file join $cases sdf_report.txt] {setup 13 hold 12}
} -returnCodes error -result {SDF sample.sdf: OpenSTA counts 12 setup arcs, the design's cells have 13}

test sdf-log-hold-fewer {a design with one hold arc fewer than OpenSTA counts fails} -body {
    annotation_check [file join $cases sdf_report.txt] {setup 12 hold 11}
} -returnCodes error -result {SDF sample.sdf: OpenSTA counts 12 hold arcs, the design's cells have 11}

test sdf-log-no-cell-arcs {a delay report without cell arcs fails} -body {
    annotation_check [log_with no_cell_arcs sdf_report.txt {{@@ delay} {
        "cell arcs                            30          30           0\n" {}
        {                                     76          76           0} {                                     46          46           0}}}]
} -returnCodes error -result {SDF sample.sdf: OpenSTA counts no cell arcs}

test sdf-log-warning {a warning line in the read-back log fails} -body {
    whetau::sta::parse_annotation [log_with sdf_warning sdf_report.txt {{@@ delay} {"@@ delay\n" "@@ delay\nWarning 195: sample.sdf line 12, instance _99_ not found.\n"}}]
} -returnCodes error -match glob -result {OpenSTA log *sdf_warning.log line 2: Warning 195: sample.sdf line 12, instance _99_ not found.}

test sdf-log-row-sum {a row whose counts do not add up fails} -body {
    whetau::sta::parse_annotation [log_with row_sum sdf_report.txt {{@@ delay} {
        {internal net arcs                    22          22           0} {internal net arcs                    22          21           0}}}]
} -returnCodes error -match glob -result {OpenSTA log *row_sum.log: the delay row 'internal net arcs' does not add up: 22, 21 annotated, 0 not}

test sdf-log-total {rows that do not add up to the total row fail} -body {
    whetau::sta::parse_annotation [log_with total sdf_report.txt {{@@ check} {
        {                                     24          24           0} {                                     25          25           0}}}]
} -returnCodes error -match glob -result {OpenSTA log *total.log: the check rows add up to 24/24/0, the total row is 25/25/0}

test sdf-log-list-short {an unannotated count without its listed arc fails} -body {
    whetau::sta::parse_annotation [log_with list_short sdf_report.txt {{@@ delay} {
        {cell arcs                            30          30           0} {cell arcs                            30          29           1}
        {                                     76          76           0} {                                     76          75           1}}}]
} -returnCodes error -match glob -result {OpenSTA log *list_short.log: the delay report counts 1 unannotated arcs and lists 0}

test sdf-log-unparsed {a row with a garbled count fails} -body {
    whetau::sta::parse_annotation [log_with unparsed sdf_report.txt {{@@ check} {
        {cell setup arcs                      12} {cell setup arcs                      1x}}}]
} -returnCodes error -match glob -result {OpenSTA log *unparsed.log line * does not parse: cell setup arcs                      1x          12           0}

test sdf-log-no-heading {a report without its table heading fails} -body {
    whetau::sta::parse_annotation [log_with no_heading sdf_report.txt {{@@ check} {
        "Check type                        Total    Annotated   Annotated\n" {}}}]
} -returnCodes error -match glob -result {OpenSTA log *no_heading.log: the check report needs its heading, rows, total row and list of unannotated arcs}

test sdf-log-no-check {a log without the check report fails} -body {
    set text [whetau::read_file [file join $cases sdf_report.txt]]
    set first [string first "@@ check\n" $text]
    set last [string first "@@ end" $text]
    set path [file join $outdir no_check.log]
    whetau::write_atomic $path [string replace $text $first [expr {$last - 1}]]
    whetau::sta::parse_annotation $path
} -returnCodes error -match glob -result {OpenSTA log *no_check.log has no check report}

test sdf-log-no-end {a read-back log without its end marker fails} -body {
    whetau::sta::parse_annotation [log_with sdf_no_end sdf_report.txt {{} {{@@ end} {}}}]
} -returnCodes error -match glob -result {OpenSTA log *sdf_no_end.log has no end marker: the run stopped early}

test sdf-log-missing {a missing read-back log fails} -body {
    whetau::sta::parse_annotation [file join $outdir no_such_sdf.log]
} -returnCodes error -match glob -result {cannot read *no_such_sdf.log}

cleanupTests
