source [file join [file dirname [info script]] common.tcl]

set cases [file join [file dirname [info script]] cases]
set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80

# t(d) of the resolution model at each offset, scaled
proc model {t_n tau T0 offsets {scale 1.0}} {
    lmap d $offsets {expr {$scale * ($t_n + $tau * log(1.0 + $T0 / $d))}}
}

# a side fitted on model points and judged on model playback times times scale
proc made_side {tau_efold t_n tau T0 {scale 1.0}} {
    set offsets [whetau::resolution::offsets 1e-15 1e-11 9]
    set balance [dict create balance -1.4285714285714285e-10 tau_efold $tau_efold]
    set side [whetau::tau::fitted $balance $offsets [model $t_n $tau $T0 $offsets]]
    if {[dict get $side error] ne ""} {
        return $side
    }
    set side [whetau::tau::judge $side [model $t_n $tau $T0 [dict get $side heldout] $scale]]
    dict set side effort {transients 35 seconds 14.0 cached 0}
    return $side
}

# a judged side with fixed figures, for the format of the summary
proc fixed_side {balance tau_efold t_n tau T0 fraction} {
    dict create balance $balance tau_efold $tau_efold error "" \
        fit [dict create t_n $t_n tau $tau T0 $T0 range {1e-15 1e-11} residual 1e-13] \
        heldout {1.778e-15 5.623e-14 3e-12 5.623e-12} agree [dict create ratio [expr {$tau / $tau_efold}] pass 1] \
        playback [dict create worst 1e-12 at 3e-12 fraction $fraction bound 2e-11 pass 1] \
        effort {transients 35 seconds 14.0 cached 0}
}

set conditions {corner tt_025C_1v80 options {reltol 1e-4 method gear} netlist extracted ngspice 45 models 0000000000000000000000000000000000000000000000000000000000000000}

# OPTIONS
test tau-unknown-option {an unknown option fails and is named} -body {
    whetau::tau::parse {-corners tt_025C_1v80}
} -returnCodes error -result {tau: unknown option -corners (known: -corner, -cells, -loops, -jobs, -cache, -out)}

test tau-unknown-cell {a cell outside the cell table fails} -body {
    whetau::tau::parse {-cells nokit_1}
} -returnCodes error -match glob -result {unknown cell 'nokit_1' (the cell table has *)}

test tau-loop-lacking {a loop the cell does not have fails with the loops it has} -body {
    whetau::tau::parse {-cells dfxtp_2 -loops latch}
} -returnCodes error -result {tau: cell sky130_fd_sc_hd__dfxtp_2 has no loop 'latch' (its loops: master, slave)}

test tau-cell-without-loops {a cell with no loops entry fails} -setup {
    set saved $whetau::cells::table
    whetau::cells::define nokit_1 [dict remove [whetau::cells::get dfxtp_2] loops]
} -body {
    whetau::tau::parse {-cells nokit_1}
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -result {tau: cell nokit_1 has no loops entry in the cell table}

test tau-empty-cells {an empty -cells fails} -body {
    whetau::tau::parse {-cells {}}
} -returnCodes error -result {tau: -cells is empty}

test tau-empty-loops {an empty -loops fails} -body {
    whetau::tau::parse {-loops {}}
} -returnCodes error -result {tau: -loops is empty}

test tau-slave-refused {a loop of the cell table without its own stimulus is refused} -body {
    whetau::tau::parse {-cells dfxtp_2 -loops slave}
} -returnCodes error -result {tau: loop 'slave' has no stimulus yet (built: master)}

test tau-empty-cache {an empty -cache fails} -body {
    whetau::tau::parse {-cells dfxtp_2 -cache {}}
} -returnCodes error -result {tau: -cache is empty (leave it out for the default cache folder)}

test tau-out-file {an -out that names a file fails} -setup {
    set file [makeFile {} tau-out-is-a-file]
} -body {
    whetau::tau::parse [list -cells dfxtp_2 -out $file]
} -cleanup {
    removeFile tau-out-is-a-file
} -returnCodes error -match glob -result {tau: -out */tau-out-is-a-file is a file, not a folder}

test tau-defaults {left out, -cells is every flop with a master loop, and -out is build/tau/CORNER} -body {
    set options [whetau::tau::parse {}]
    list [dict get $options -cells] [dict get $options -loops] \
        [string equal [dict get $options -out] [whetau::builddir tau tt_025C_1v80]]
} -result {{sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1} master 1}

test tau-side-input-cells {the flops with side inputs pass parse with their master loops} -body {
    set options [whetau::tau::parse {-cells {dfrtp_4 sdfxtp_1 edfxtp_1}}]
    list [dict get $options -cells] [dict get $options -loops]
} -result {{sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1} master}

# PLACEMENT
# Next to an edge at 1 s a double steps by 2^-52 s. An offset of n + 0.5 steps is rounded by half
# a step, a relative error of 1e-6 at n = 499999.5: just inside at 500000.5 steps, just past at
# 499999.5.
test tau-place-limit {an offset is placed just inside the placement error and refused just past it} -body {
    set step [expr {2.0 ** -52}]
    set inside [whetau::tau::place 1.0 0.0 [expr {500000.5 * $step}] test]
    set past [catch {whetau::tau::place 1.0 0.0 [expr {499999.5 * $step}] test} message]
    list [expr {$inside == 500000.5 * $step}] $past [string match {test: offset 1.110e-10 s cannot be placed next to the data edge at 1 s*} $message]
} -result {1 1 1}

test tau-place-sign {an early offset lies before balance and a late one after it} -body {
    set early [whetau::tau::place 1.51e-9 -1.4285714285714285e-10 -1e-15 test]
    set late [whetau::tau::place 1.51e-9 -1.4285714285714285e-10 1e-15 test]
    list [expr {$early < -1.4285714285714285e-10}] [expr {$late > -1.4285714285714285e-10}]
} -result {1 1}

test tau-place-zero {an offset of 0 lies on neither side and fails} -body {
    whetau::tau::place 1.51e-9 -1e-10 0 test
} -returnCodes error -result {test: offset 0 places the data edge at balance, on neither side}

test tau-place-garbled {a balance that is not a number fails} -body {
    whetau::tau::place 1.51e-9 -1.4e-1O 1e-15 test
} -returnCodes error -result {test: balance '-1.4e-1O' is not a number}

test tau-capture-time {the capture edge time is that of the stimulus fragment} -body {
    format %.6e [whetau::tau::capture 6.8e-10]
} -result {1.510000e-09}

set context [whetau::characterise::default_context $cell $corner]

test tau-offset-below-double {an offset that a double cannot place next to the data edge fails by name} -body {
    whetau::tau::deck $cell $corner $context master rise early -1.4285714285714285e-10 {1e-22 1e-15}
} -returnCodes error -match glob -result {tau offsets sky130_fd_sc_hd__dfxtp_2 master rise early: offset -1.000e-22 s cannot be placed next to the data edge at 1.3671428571428*e-09 s, where a double gives *}

test tau-offset-negative {an offset given below zero fails, because the side sets the sign} -body {
    whetau::tau::deck $cell $corner $context master fall late -1.4e-10 {-1e-15}
} -returnCodes error -result {tau offsets sky130_fd_sc_hd__dfxtp_2 master fall late: offset '-1e-15' is not a positive number}

test tau-deck-sides {the early deck places its edges before balance and the late deck after it, at 17 digits} -body {
    set out {}
    foreach side {early late} {
        set deck [whetau::tau::deck $cell $corner $context master rise $side -1.4285714285714285e-10 {1e-15 1e-11}]
        set values [regexp -all -inline -line {^let xs\[\d\] = (\S+)$} $deck]
        lappend out [lmap {- value} $values {
            if {![regexp {^-?\d\.\d{16}e[-+]\d\d$} $value]} {
                set value
            } else {
                format %.6e [expr {$value + 1.4285714285714285e-10}]
            }
        }]
    }
    set out
} -result {{-1.000000e-15 -1.000000e-11} {1.000000e-15 1.000000e-11}}

test tau-deck-loop-net-missing {a loop net that is not in the netlist fails} -setup {
    set saved $whetau::cells::table
    dict set whetau::cells::table $cell loops master {a_466_413# nokit_net}
} -body {
    whetau::tau::jobs $cell $corner $context master
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -match glob -result {loop master of sky130_fd_sc_hd__dfxtp_2: net nokit_net is not in the subcircuit of *}

# JOB GRAPH
test tau-jobs-graph {four balance jobs, then per stimulus an offsets job after its balance and a playback job after both} -body {
    set jobs [whetau::tau::jobs $cell $corner $context master]
    set out {}
    foreach job $jobs {
        set after [expr {[dict exists $job after] ? [lmap id [dict get $job after] {lindex $id 1}] : {}}]
        set kind [lindex [dict get $job id] 1]
        set count [expr {$kind eq "balance" ? "" : [llength [dict get $job figures]]}]
        lappend out [string trim "$kind [lrange [dict get $job id] 4 5] {$after} $count"]
    }
    join $out \n
} -result {balance rise early {}
balance rise late {}
balance fall early {}
balance fall late {}
offsets rise early {balance} 36
playback rise early {balance offsets} 16
offsets rise late {balance} 36
playback rise late {balance offsets} 16
offsets fall early {balance} 36
playback fall early {balance offsets} 16
offsets fall late {balance} 36
playback fall late {balance offsets} 16}

# FIGURES OF A RUN
proc point_figures {tcq qpre qend placed} {
    set figures {}
    set i 0
    foreach a $tcq b $qpre c $qend d $placed {
        dict set figures tcq_$i $a
        dict set figures qpre_$i $b
        dict set figures qend_$i $c
        dict set figures placed_$i $d
        incr i
    }
    return $figures
}

test tau-times {clock-to-Q is read where Q held its stored value and ended on the side's own} -body {
    whetau::tau::times [point_figures {3.5e-10 3.0e-10} {0.0 0.0} {1.8 1.8} {-1e-15 -1e-11}] $cell master rise early {1e-15 1e-11} $corner test
} -result {3.5e-10 3.0e-10}

test tau-times-wrong-side {a run whose Q ended on the other side's value fails by its offset} -body {
    whetau::tau::times [point_figures {3.5e-10 3.0e-10} {1.8 1.8} {1.8 0.0} {1e-15 1e-11}] $cell master rise late {1e-15 1e-11} $corner test
} -returnCodes error -result {test: Q ended at 1.8 V at offset 1.000e-15 s, not at 0, the value of the late side}

test tau-times-misplaced {a run whose data edge lay off its offset fails} -body {
    whetau::tau::times [point_figures {3.5e-10} {0.0} {1.8} {-1.1e-15}] $cell master rise early {1e-15} $corner test
} -returnCodes error -result {test: the data edge at offset 1.000e-15 s lay -1.100000e-15 s from balance}

test tau-times-missing {a missing figure fails} -body {
    whetau::tau::times [dict remove [point_figures {3.5e-10 3.0e-10} {0.0 0.0} {1.8 1.8} {-1e-15 -1e-11}] tcq_1] \
        $cell master rise early {1e-15 1e-11} $corner test
} -returnCodes error -result {test: figure tcq_1 missing}

test tau-times-garbled {a figure that is not a number fails} -body {
    whetau::tau::times [point_figures {3.5e-1O} {0.0} {1.8} {-1e-15}] $cell master rise early {1e-15} $corner test
} -returnCodes error -result {test: figure tcq_0 is '3.5e-1O', not a number}

# GATES
test tau-side-pass {a side on the model within both gates has no error} -body {
    set side [made_side 40e-12 166e-12 40.7e-12 5.6e-12]
    list [dict get $side error] [format %.4f [expr {[dict get $side fit tau] / 40.7e-12}]] [llength [dict get $side heldout]]
} -result {{} 1.0000 4}

test tau-side-playback-miss {playback 6% off misses and is named with its error} -body {
    dict get [made_side 40e-12 166e-12 40.7e-12 5.6e-12 1.06] error
} -match glob -result {playback error +*ps (5.66%) at offset *s, past 5% or 2 ps}

test tau-side-agreement-miss {tau_fit 15% above tau_efold misses} -body {
    dict get [made_side [expr {40.7e-12 / 1.15}] 166e-12 40.7e-12 5.6e-12] error
} -result {tau_fit 40.70 ps is 1.150 times tau_efold 35.39 ps, outside 10%}

test tau-side-fit-fails {times that rise with the offset fail the fit, and the side carries it} -body {
    set offsets [whetau::resolution::offsets 1e-15 1e-11 9]
    set times [lreverse [model 166e-12 40.7e-12 5.6e-12 $offsets]]
    dict get [whetau::tau::fitted {balance -1e-10 tau_efold 40e-12} $offsets $times] error
} -match glob -result {fit failed: times must fall as the offset grows*}

test tau-row-early-larger {the row takes the larger tau of each kind, the later t_n and T0 summed, early larger} -body {
    set row [whetau::tau::row [fixed_side -1e-10 41e-12 180e-12 42e-12 6e-12 0.01] [fixed_side -1e-10 40e-12 170e-12 41e-12 4e-12 0.01]]
    lmap key {tau_efold tau_fit t_n T0} {format %.3e [dict get $row $key]}
} -result {4.100e-11 4.200e-11 1.800e-10 1.000e-11}

test tau-row-late-larger {the same with the late side larger} -body {
    set row [whetau::tau::row [fixed_side -1e-10 40e-12 170e-12 41e-12 4e-12 0.01] [fixed_side -1e-10 41e-12 180e-12 42e-12 6e-12 0.01]]
    lmap key {tau_efold tau_fit t_n T0} {format %.3e [dict get $row $key]}
} -result {4.100e-11 4.200e-11 1.800e-10 1.000e-11}

# SUMMARY AND REPORT
set made_rows [list \
    [list $cell master rise [fixed_side -1.4285714285714285e-10 4.012e-11 1.66e-10 4.13e-11 5.6e-12 0.012] \
        [fixed_side -1.4285714285714282e-10 3.95e-11 1.72e-10 4.08e-11 4.9e-12 0.018]] \
    [list $cell master fall [fixed_side -1.6153846153846154e-10 3.8e-11 1.81e-10 3.88e-11 6.1e-12 0.009] \
        [fixed_side -1.6153846153846151e-10 3.85e-11 1.75e-10 3.92e-11 4.4e-12 0.021]]]

test tau-summary-format {the summary holds the header, the conditions and one row per data edge} -body {
    set text [whetau::tau::summary {tclsh bin/whetau tau -corner tt_025C_1v80 -cells dfxtp_2 -loops master} $conditions $made_rows]
    string equal $text [whetau::read_file [file join $cases tau-run-rows.summary]]
} -result 1

test tau-summary-read-back {whetau mtbf reads the written summary, each row against its sides} -body {
    set path [makeFile [whetau::tau::summary {tclsh bin/whetau tau} $conditions $made_rows] tau-read-back.summary]
    set read [whetau::mtbf::read $path]
    lmap row [dict get $read rows] {list [dict get $row edge] [dict get $row early balance] [dict get $row t_n]}
} -cleanup {
    removeFile tau-read-back.summary
} -result {{rise -1.4285714285714285e-10 1.720000e-10} {fall -1.6153846153846155e-10 1.810000e-10}}

set missed_rows [list \
    [list $cell master rise [made_side 40e-12 166e-12 40.7e-12 5.6e-12] [made_side 40e-12 172e-12 40.2e-12 4.9e-12]] \
    [list $cell master fall [made_side 40e-12 181e-12 40.7e-12 6.1e-12] [made_side 40e-12 175e-12 40.2e-12 4.4e-12 1.06]]]

test tau-summary-miss-left-out {a data edge whose side misses has no row and is named with its error} -body {
    set text [whetau::tau::summary {tclsh bin/whetau tau} $conditions $missed_rows]
    set rows [regexp -all -inline -line {^tau \S+ \S+ \S+} $text]
    list $rows [whetau::tau::misses $missed_rows]
} -match glob -result {{{tau sky130_fd_sc_hd__dfxtp_2 master rise}} {{sky130_fd_sc_hd__dfxtp_2 master fall: late side: playback error +* ps (5.66%) at offset * s, past 5% or 2 ps}}}

test tau-write-miss {a run with a miss writes both files and then fails naming the data edge} -setup {
    set out [makeDirectory tau-write-miss]
    file delete -force $out
} -body {
    set options [dict create -corner $corner -cells [list $cell] -loops master -out $out]
    set run [dict create options $options rows $missed_rows conditions $conditions jobs 12 cached 0 seconds 60.0 \
        pool {workers 2 wall 58.0 busy 115.0 share 0.99}]
    set code [catch {whetau::tau::write $run} message]
    set report [whetau::read_file [file join $out whetau_$corner.tau.report]]
    list $code [string match "tau $corner: 1 of 2 rows miss a gate and are left out of */whetau_$corner.summary (report *)\n$cell master fall: late side: playback error*" $message] \
        [file exists [file join $out whetau_$corner.summary]] \
        [regexp -line "^loop $cell master: transients 140, core-seconds 56.0, jobs cached 0$" $report] \
        [regexp -line "^miss, left out of the summary: $cell master fall: late side: playback error" $report]
} -cleanup {
    removeDirectory tau-write-miss
} -result {1 1 1 1 1}

set agreement_rows [list \
    [list $cell master rise [made_side 40e-12 166e-12 40.7e-12 5.6e-12] [made_side 40e-12 172e-12 40.2e-12 4.9e-12]] \
    [list $cell master fall [made_side 46e-12 181e-12 40.7e-12 6.1e-12] [made_side 40e-12 175e-12 40.2e-12 4.4e-12]]]

test tau-write-agreement-miss {a side that misses only the 10% agreement is left out and named, and the run does not fail} -setup {
    set out [makeDirectory tau-write-agreement]
    file delete -force $out
} -body {
    set options [dict create -corner $corner -cells [list $cell] -loops master -out $out]
    set run [dict create options $options rows $agreement_rows conditions $conditions jobs 12 cached 0 seconds 60.0 \
        pool {workers 2 wall 58.0 busy 115.0 share 0.99}]
    set code [catch {whetau::tau::write $run} message]
    set summary [whetau::read_file [file join $out whetau_$corner.summary]]
    list $code [lindex [split $message \n] 1] [regexp -all -line {^tau } $summary] [whetau::tau::misses $agreement_rows hard]
} -cleanup {
    removeDirectory tau-write-agreement
} -match glob -result {0 {left out, tau_fit against tau_efold (signoff/pending): sky130_fd_sc_hd__dfxtp_2 master fall: early side: tau_fit 40.* ps is 0.8* times tau_efold 46.00 ps, outside 10%} 1 {}}

test tau-write-agreement-just-inside {a side 9.9% below its tau_efold keeps its row} -body {
    set rows [list [list $cell master fall [made_side [expr {40.7e-12 / 0.901}] 181e-12 40.7e-12 6.1e-12] \
        [made_side 40e-12 175e-12 40.2e-12 4.4e-12]]]
    list [whetau::tau::misses $rows] [regexp -all -line {^tau } [whetau::tau::summary {tclsh bin/whetau tau} $conditions $rows]]
} -result {{} 1}

# POINTS
test tau-points-format {every side gives its fit and playback points, one line each, at a double's own digits} -body {
    set lines [split [string trimright [whetau::tau::points {tclsh bin/whetau tau} $missed_rows] \n] \n]
    set early [lindex $missed_rows 0 3]
    set fit [lsearch -all -inline -glob $lines "$cell master rise early fit *"]
    set playback [lsearch -all -inline -glob $lines "$cell master rise early playback *"]
    list [lrange $lines 0 1] [llength $lines] [lindex $fit 0] [llength $playback] \
        [string equal [lmap line $fit {lindex $line 6}] [dict get $early times]] \
        [string equal [lmap line $playback {lindex $line 5}] [dict get $early heldout]] \
        [string equal [lmap line $playback {lindex $line 6}] [dict get $early played]]
} -result {{{# Generated by: tclsh bin/whetau tau (lib/whetau/tau.tcl); do not edit.} {# cell loop edge side kind offset_s time_s}} 54 {sky130_fd_sc_hd__dfxtp_2 master rise early fit 1e-15 5.172695075909402e-10} 4 1 1 1}

test tau-points-failed-fit {a side whose fit failed gives its fit points and no playback} -body {
    set offsets [whetau::resolution::offsets 1e-15 1e-11 9]
    set failed [whetau::tau::fitted {balance -1e-10 tau_efold 40e-12} $offsets [lreverse [model 166e-12 40.7e-12 5.6e-12 $offsets]]]
    set rows [list [list $cell master rise [made_side 40e-12 166e-12 40.7e-12 5.6e-12] $failed]]
    set lines [split [string trimright [whetau::tau::points {tclsh bin/whetau tau} $rows] \n] \n]
    lmap pattern {"* early fit *" "* early playback *" "* late fit *" "* late playback *"} {
        llength [lsearch -all -glob $lines $pattern]
    }
} -result {9 4 9 0}

test tau-write-points {a run with a hard miss still writes the points of every side beside its summary, for make plots} -setup {
    set out [makeDirectory tau-write-points]
    file delete -force $out
} -body {
    set options [dict create -corner $corner -cells [list $cell] -loops master -out $out]
    set run [dict create options $options rows $missed_rows conditions $conditions jobs 12 cached 0 seconds 60.0 \
        pool {workers 2 wall 58.0 busy 115.0 share 0.99}]
    set code [catch {whetau::tau::write $run} message]
    set points [whetau::histogram::read_points [file join $out whetau_$corner.tau.points]]
    list $code [dict keys $points] [lmap side {early late} {llength [dict get $points [list $cell master fall] $side playback]}]
} -cleanup {
    removeDirectory tau-write-points
} -result {1 {{sky130_fd_sc_hd__dfxtp_2 master rise} {sky130_fd_sc_hd__dfxtp_2 master fall}} {4 4}}

test tau-cached-failed-build {a job whose build failed, without a cached flag, is counted as not cached} -body {
    whetau::tau::cached {a {status ok cached 1} b {status ok cached 0} c {status failed message {fit failed}} d {status ok cached 1}}
} -result 2

# REAL RUNS
# dfxtp_2 master at tt, from the summary that make tau writes beside the sample's Liberty, or from a run of our own into a
# scratch folder with the project cache where make tau has not run. A run that fails leaves no
# rows, so every test below fails with it.
set made [whetau::builddir sample $corner whetau_$corner.summary]
set run_error ""
if {![file exists $made]} {
    set out [makeDirectory tau-run]
    set made [file join $out whetau_$corner.summary]
    if {[catch {exec [info nameofexecutable] [file join $::whetau_root bin whetau] tau -corner $corner -cells dfxtp_2 -out $out 2>@1} run_error]} {
        regexp {whetau: .*} [regsub {\nchild process exited abnormally$} $run_error ""] run_error
    } else {
        set run_error ""
    }
}
set real [dict create]
if {[file exists $made] && ![catch {whetau::mtbf::read $made} read]} {
    foreach row [dict get $read rows] {
        if {[dict get $row cell] eq $cell && [dict get $row loop] eq "master"} {
            dict set real [dict get $row edge] $row
        }
    }
}

test tau-real-rows {the run of dfxtp_2 master wrote a row for each data edge} -body {
    list [lsort [dict keys $real]] $run_error
} -result {{fall rise} {}}

proc real_fit {edge side} {
    if {![dict exists $::real $edge]} {
        error "no row of dfxtp_2 master $edge in $::made"
    }
    set figures [dict get $::real $edge $side]
    dict create t_n [dict get $figures t_n] tau [dict get $figures tau] T0 [dict get $figures T0] range [dict get $figures range]
}

# The log slope of the fitted curve at the middle of its range (the geometric mean of its ends) is
# a second figure of tau. Each side's must lie within 15% of its own tau_efold, which a factor of
# 2 on either misses by far.
foreach edge {rise fall} {
    foreach side {early late} {
        test tau-real-slope-$edge-$side "the log slope of the $edge $side fit at its middle lies within 15% of tau_efold" -body {
            set fit [real_fit $edge $side]
            lassign [dict get $fit range] low high
            set slope [whetau::resolution::slope $fit [expr {sqrt($low * $high)}]]
            set ratio [expr {$slope / [dict get $real $edge $side tau_efold]}]
            expr {$ratio >= 0.85 && $ratio <= 1.15 ? "ok" : "ratio $ratio"}
        } -result ok
    }
}

# A direct run at 2e-14 s on each side of the rising edge, an offset that neither the fit nor the
# playback used, must end on its own side's value and lie within 5% or 2 ps of that side's curve.
# Swapped sides end Q on the wrong value, and a curve off by a factor of 2 in tau lies more than
# 25% off there.
test tau-real-direct {direct runs at 2e-14 s on both sides agree with their curves} -body {
    set jobs {}
    foreach side {early late} {
        set balance [dict get $real rise $side balance]
        lappend jobs [dict create id direct-$side deck [whetau::tau::deck $cell $corner $context master rise $side $balance {2e-14}] \
            figures [whetau::tau::figures 1] may_fail {}]
    }
    set results [whetau::pool::run $jobs -jobs 2 -cache 1 -label "tau direct"]
    set out {}
    foreach side {early late} {
        set figures [whetau::pool::figures_of $results [dict create id direct-$side] "tau direct"]
        set tcq [lindex [whetau::tau::times $figures $cell master rise $side {2e-14} $corner "direct $side"] 0]
        set predicted [whetau::resolution::predict [real_fit rise $side] 2e-14]
        set error [expr {$tcq - $predicted}]
        lappend out [expr {abs($error) <= max(0.05 * $tcq, 2e-12) ? "ok" : [format "off by %.2f ps of %.2f ps" [expr {$error * 1e12}] [expr {$tcq * 1e12}]]}]
    }
    set out
} -result {ok ok}

cleanupTests
