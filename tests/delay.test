source [file join [file dirname [info script]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2
set arc {pin Q related CLK timing_type rising_edge timing_sense non_unate}
set scan {pin Q related CLK timing_type rising_edge timing_sense non_unate sides {{SCE 0 SCD 0} {SCE 1 D 0}}}
set clear {pin Q related RESET_B timing_type clear timing_sense positive_unate sides {{CLK 0} {CLK 1}}}

proc row_job {arc side {row 0} {slews {0.01}} {loads {0.0005}}} {
    dict create id [list delay x [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type] $side $row] \
        arc $arc side $side row $row slews $slews loads $loads
}

set job [row_job $arc {}]

proc figures {args} {
    return [dict merge {cell_rise_0 2.8e-10 cell_fall_0 3e-10 rise_transition_0 2.2e-11 fall_transition_0 1.9e-11
        qbefore_rise_0 0.0 qbefore_fall_0 1.0} $args]
}

proc collect {figures} {
    whetau::delay::collect $::cell [list $::job] [dict create [dict get $::job id] [dict create status ok figures $figures]]
}

# jobs and their figures as one results dict
proc collect_all {cell pairs} {
    set jobs {}
    set results {}
    foreach {job figures} $pairs {
        lappend jobs $job
        dict set results [dict get $job id] [dict create status ok figures $figures]
    }
    whetau::delay::collect $cell $jobs $results
}

# COLLECT

test delay-collect {a good row becomes one row of each table} -body {
    set out [collect [figures]]
    list [dict get $out {Q CLK rising_edge} cell_rise] [dict get $out {Q CLK rising_edge} index_2]
} -result {2.8e-10 0.0005}

test delay-stored-low-inside {Q 1e-6 of the swing inside 10% before the rising edge passes} -body {
    dict size [collect [figures qbefore_rise_0 [expr {0.1 - 1e-6}]]]
} -result 1

test delay-stored-low-outside {Q 1e-6 of the swing outside 10% before the rising edge fails} -body {
    collect [figures qbefore_rise_0 [expr {0.1 + 1e-6}]]
} -returnCodes error -match glob -result {*Q was not at the stored value before its rise at load 0}

test delay-stored-high-inside {Q 1e-6 inside 10% of the rail before the falling edge passes} -body {
    dict size [collect [figures qbefore_fall_0 [expr {0.9 + 1e-6}]]]
} -result 1

test delay-stored-high-outside {Q 1e-6 outside 10% of the rail before the falling edge fails} -body {
    collect [figures qbefore_fall_0 [expr {0.9 - 1e-6}]]
} -returnCodes error -match glob -result {*Q was not at the stored value before its fall at load 0}

test delay-not-positive {a delay of zero fails and is named} -body {
    collect [figures cell_fall_0 0]
} -returnCodes error -match glob -result {*cell_fall at load 0 is 0 s*}

test delay-missing-figure {a missing transition fails} -body {
    collect [dict remove [figures] fall_transition_0]
} -returnCodes error -match glob -result {*delay job '*': figure fall_transition_0 missing}

test delay-missing-stored {a missing stored value fails} -body {
    collect [dict remove [figures] qbefore_rise_0]
} -returnCodes error -match glob -result {*delay job '*': figure qbefore_rise_0 missing}

test delay-failed-job {a failed job fails the cell and names the job} -body {
    whetau::delay::collect $cell [list $job] [dict create [dict get $job id] {status failed message "ngspice exited with status 1" log x}]
} -returnCodes error -match glob -result {*delay job*failed: ngspice exited with status 1*}

test delay-no-result {a job without a result fails} -body {
    whetau::delay::collect $cell [list $job] {}
} -returnCodes error -match glob -result {*has no result*}

test delay-missing-row {an arc with fewer rows than index_1 values fails} -body {
    collect_all $cell [list [row_job $arc {} 0 {0.01 0.5}] [figures]]
} -returnCodes error -match glob -result {*Q CLK rising_edge under side state {}: cell_rise has 1 of 2 rows}

# SIDE STATES
# Two side states of the scan flop, each slower in one table, with the jobs given in both orders
# and the values swapped between the sides.
set fast [figures cell_rise_0 3e-10 cell_fall_0 4e-10]
set slow [figures cell_rise_0 3.2e-10 cell_fall_0 3.9e-10]

proc worst {pairs} {
    set out [dict get [collect_all sky130_fd_sc_hd__sdfxtp_1 $pairs] {Q CLK rising_edge}]
    list [dict get $out cell_rise] [dict get $out slowest cell_rise] [dict get $out cell_fall] [dict get $out slowest cell_fall]
}

test delay-sides-larger {each table takes the larger side state at every point} -body {
    worst [list [row_job $scan {SCE 0 SCD 0}] $fast [row_job $scan {SCE 1 D 0}] $slow]
} -result {3.2e-10 {{{SCE 1 D 0}}} 4e-10 {{{SCE 0 SCD 0}}}}

test delay-sides-larger-jobs-reversed {the jobs in the other order give the same tables} -body {
    worst [list [row_job $scan {SCE 1 D 0}] $slow [row_job $scan {SCE 0 SCD 0}] $fast]
} -result {3.2e-10 {{{SCE 1 D 0}}} 4e-10 {{{SCE 0 SCD 0}}}}

test delay-sides-larger-swapped {values swapped between the sides name the other side} -body {
    worst [list [row_job $scan {SCE 0 SCD 0}] $slow [row_job $scan {SCE 1 D 0}] $fast]
} -result {3.2e-10 {{{SCE 0 SCD 0}}} 4e-10 {{{SCE 1 D 0}}}}

test delay-sides-equal {equal values keep the first side state of the arc} -body {
    worst [list [row_job $scan {SCE 1 D 0}] $fast [row_job $scan {SCE 0 SCD 0}] $fast]
} -result {3e-10 {{{SCE 0 SCD 0}}} 4e-10 {{{SCE 0 SCD 0}}}}

test delay-sides-per-point {the larger side is chosen point by point across a row} -body {
    set loads {0.0005 0.3}
    set one [figures cell_rise_0 3e-10 cell_rise_1 9e-10 cell_fall_1 8e-10 rise_transition_1 1e-9 fall_transition_1 6e-10 qbefore_rise_1 0 qbefore_fall_1 1]
    set two [dict merge $one {cell_rise_0 2.9e-10 cell_rise_1 9.1e-10}]
    set out [dict get [collect_all sky130_fd_sc_hd__sdfxtp_1 [list [row_job $scan {SCE 0 SCD 0} 0 {0.01} $loads] $one \
        [row_job $scan {SCE 1 D 0} 0 {0.01} $loads] $two]] {Q CLK rising_edge}]
    list [dict get $out cell_rise] [dict get $out slowest cell_rise] [dict get $out by_side {SCE 1 D 0} cell_rise]
} -result {{{3e-10 9.1e-10}} {{{SCE 0 SCD 0} {SCE 1 D 0}}} {{2.9e-10 9.1e-10}}}

# CLEAR
set clear_figures {cell_fall_0 3e-10 fall_transition_0 6e-11 qbefore_fall_0 1.0}

test delay-clear-tables {a clear arc yields cell_fall and fall_transition only} -body {
    set out [dict get [collect_all sky130_fd_sc_hd__dfrtp_4 [list [row_job $clear {CLK 0}] $clear_figures \
        [row_job $clear {CLK 1}] [dict replace $clear_figures cell_fall_0 3.1e-10]]] {Q RESET_B clear}]
    list [lsort [dict keys $out]] [dict get $out cell_fall] [dict get $out slowest cell_fall]
} -result {{arc by_side cell_fall fall_transition index_1 index_2 slowest} 3.1e-10 {{{CLK 1}}}}

test delay-clear-figures {a clear job asks for no rising figure} -body {
    whetau::delay::figures $clear 1
} -result {cell_fall_0 fall_transition_0 qbefore_fall_0}

test delay-clear-stored-outside {Q 1e-6 outside 10% of the rail before the clear fails} -body {
    collect_all sky130_fd_sc_hd__dfrtp_4 [list [row_job $clear {CLK 0}] [dict replace $clear_figures qbefore_fall_0 [expr {0.9 - 1e-6}]]]
} -returnCodes error -match glob -result {*Q was not at the stored value before its fall at load 0}

test delay-kinds-tables {each kind of arc has its own tables} -body {
    lmap arc [list $arc $clear {pin Q related D timing_type combinational timing_sense positive_unate}] {whetau::delay::tables_of $arc}
} -result {{cell_rise cell_fall rise_transition fall_transition} {cell_fall fall_transition} {cell_rise cell_fall rise_transition fall_transition}}

test delay-kind-unknown {a falling_edge arc is not measured and fails by name} -body {
    whetau::delay::kind {pin Q related CLK timing_type falling_edge timing_sense non_unate}
} -returnCodes error -result {delay arc CLK to Q: falling_edge non_unate is not an arc the delay step measures}

# PIN ROLES

test delay-roles-scan {each scan side state toggles the input it leaves free} -body {
    lmap side [dict get $scan sides] {dict get [whetau::delay::roles sky130_fd_sc_hd__sdfxtp_1 $scan $side] data}
} -result {D SCD}

test delay-roles-clear {the clear arc stores through D and rests the clock at its side level} -body {
    set roles [whetau::delay::roles sky130_fd_sc_hd__dfrtp_4 $clear {CLK 1}]
    list [dict get $roles data] [dict get $roles clock] [dict get $roles levels]
} -result {D CLK {}}

test delay-roles-two-left {a side state that leaves two inputs free fails} -body {
    whetau::delay::roles sky130_fd_sc_hd__sdfxtp_1 $scan {SCE 0}
} -returnCodes error -match glob -result {*exactly one input must be left to toggle, found D, SCD}

test delay-roles-no-level {a combinational arc with an input left without a level fails} -body {
    whetau::delay::roles sky130_fd_sc_hd__dlclkp_2 {pin GCLK related CLK timing_type combinational timing_sense positive_unate} {}
} -returnCodes error -match glob -result {*inputs GATE have no level}

test delay-roles-clear-no-clock {a clear arc without a clock level fails} -body {
    whetau::delay::roles sky130_fd_sc_hd__dfrtp_4 $clear {D 1}
} -returnCodes error -match glob -result {*the side state must give the clock pin its level}

test delay-roles-bad-level {a side level other than 0 or 1 fails} -body {
    whetau::delay::roles sky130_fd_sc_hd__edfxtp_1 {pin Q related CLK timing_type rising_edge timing_sense non_unate} {DE high}
} -returnCodes error -match glob -result {*side pin: DE has level 'high', not 0 or 1}

test delay-roles-output-side {a side pin that is not an input fails} -body {
    whetau::delay::roles sky130_fd_sc_hd__edfxtp_1 {pin Q related CLK timing_type rising_edge timing_sense non_unate} {Q 1}
} -returnCodes error -match glob -result {*side pin: Q is not another input of the cell}

# KIT INDEX
set grid {index_1 {0.01 1.5} index_2 {0.0005 0.3}}

test delay-grid-shared {a clear arc takes its index from the kit's cell_fall} -body {
    set grids [dict create {Q RESET_B clear cell_fall} $grid {Q RESET_B clear fall_transition} $grid]
    whetau::delay::grid sky130_fd_sc_hd__dfrtp_4 [dict create grids $grids] $clear
} -result $grid

test delay-grid-differs {a table of the arc with other index values fails} -body {
    set grids [dict create {Q RESET_B clear cell_fall} $grid {Q RESET_B clear fall_transition} {index_1 {0.01 1.5} index_2 {0.0005 0.2}}]
    whetau::delay::grid sky130_fd_sc_hd__dfrtp_4 [dict create grids $grids] $clear
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: the kit's fall_transition of Q RESET_B clear has other index values than its cell_fall}

test delay-grid-missing {an arc table missing from the kit fails} -body {
    whetau::delay::grid sky130_fd_sc_hd__dfrtp_4 [dict create grids [dict create {Q RESET_B clear cell_fall} $grid]] $clear
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: the kit Liberty has no table Q RESET_B clear fall_transition to take the index from}

# SIMULATED ARCS
# One deck of each new kind of arc at the smallest slew and the two smallest loads of the kit's
# index. The measure lines name the edges, and a positive delay means the output crossed after
# the related pin.
set corner tt_025C_1v80
set kinds {
    clear sky130_fd_sc_hd__dfrtp_4 {Q RESET_B clear} {CLK 0}
    latch_gate sky130_fd_sc_hd__dlxtp_1 {Q GATE rising_edge} {}
    latch_data sky130_fd_sc_hd__dlxtp_1 {Q D combinational} {GATE 1}
    clock_gate sky130_fd_sc_hd__dlclkp_2 {GCLK CLK combinational} {GATE 1}
    scan sky130_fd_sc_hd__sdfxtp_1 {Q CLK rising_edge} {SCE 1 D 0}
}
set simulated {}
set jobs {}
foreach {name kind_cell key side} $kinds {
    set context [whetau::characterise::default_context $kind_cell $corner]
    foreach candidate [whetau::cells::get $kind_cell delays] {
        if {[whetau::delay::key_of $candidate] eq $key} {
            set found $candidate
        }
    }
    set index [whetau::delay::grid $kind_cell $context $found]
    set one [whetau::delay::job $kind_cell $corner $context $found $side 0 [lrange [dict get $index index_1] 0 0] \
        [lrange [dict get $index index_2] 0 1]]
    dict set simulated $name [dict create cell $kind_cell key $key job $one]
    lappend jobs $one
}
set results [whetau::pool::run $jobs -jobs 2 -cache 1 -label delay]

# measured edges of a deck: table, related net and edge, output net and edge
proc edges_of {deck} {
    set found {}
    foreach {- table trigger trigger_edge target target_edge} [regexp -all -inline -line \
            {meas tran m_(cell_\w+) trig v\((\w+)\) \S+ (rise|fall)=1 \S+ targ v\((\w+)\) \S+ (rise|fall)=1} $deck] {
        lappend found [list $table $trigger $trigger_edge $target $target_edge]
    }
    return $found
}

# nets the deck drives with a source
proc driven {deck} {
    lsort [lmap {- net} [regexp -all -inline -line {^v(?:related|data|clock|side_\w+) (\w+) 0 } $deck] {set net}]
}

proc inputs {cell} {
    set nets {}
    dict for {pin attributes} [whetau::cells::get $cell pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend nets [string tolower $pin]
        }
    }
    lsort $nets
}

# edges, every input driven, every value positive, and delay and slew growing with the load
proc check {name} {
    set entry [dict get $::simulated $name]
    set job [dict get $entry job]
    set cell [dict get $entry cell]
    set out [dict get [whetau::delay::collect $cell [list $job] $::results] [dict get $entry key]]
    set growing {}
    foreach table [whetau::delay::tables_of [dict get $job arc]] {
        lassign [lindex [dict get $out $table] 0] small large
        lappend growing $table [expr {$small > 0 && $large > $small}]
    }
    set deck [dict get $job deck]
    list [edges_of $deck] [expr {[driven $deck] eq [inputs $cell]}] $growing
}

test delay-run-clear {RESET_B falling clears Q under CLK low} -body {
    check clear
} -result {{{cell_fall reset_b fall q fall}} 1 {cell_fall 1 fall_transition 1}}

test delay-run-latch-gate {GATE rising opens the latch and Q follows D both ways} -body {
    check latch_gate
} -result {{{cell_rise gate rise q rise} {cell_fall gate rise q fall}} 1 {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}}

test delay-run-latch-data {with GATE high Q follows D} -body {
    check latch_data
} -result {{{cell_rise d rise q rise} {cell_fall d fall q fall}} 1 {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}}

test delay-run-clock-gate {with GATE high GCLK follows CLK} -body {
    check clock_gate
} -result {{{cell_rise clk rise gclk rise} {cell_fall clk fall gclk fall}} 1 {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}}

test delay-run-scan {with SCE high the scan flop captures SCD} -body {
    check scan
} -result {{{cell_rise clk rise q rise} {cell_fall clk rise q fall}} 1 {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}}

test delay-run-scan-data {the scan side state toggles SCD and holds D low} -body {
    regexp -all -line {^(vdata scd 0 |vside_d d 0 0$|vside_sce sce 0 1\.80?$)} [dict get $simulated scan job deck]
} -result 3

cleanupTests
