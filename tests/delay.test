source [file join [file dirname [info script]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2
set arc {pin Q related CLK timing_type rising_edge timing_sense non_unate}
set job [dict create id {delay x Q CLK 0} arc $arc row 0 slews {0.01} loads {0.0005}]

proc figures {args} {
    return [dict merge {cell_rise_0 2.8e-10 cell_fall_0 3e-10 rise_transition_0 2.2e-11 fall_transition_0 1.9e-11
        qbefore_rise_0 0.0 qbefore_fall_0 1.0} $args]
}

proc collect {figures} {
    whetau::delay::collect $::cell [list $::job] [dict create [dict get $::job id] [dict create status ok figures $figures]]
}

test delay-collect {a good row becomes one row of each table} -body {
    set out [collect [figures]]
    list [dict get $out {Q CLK rising_edge} cell_rise] [dict get $out {Q CLK rising_edge} index_2]
} -result {2.8e-10 0.0005}

test delay-stored-low-inside {Q 1e-6 of the swing inside 10% before the rising edge passes} -body {
    dict size [collect [figures qbefore_rise_0 [expr {0.1 - 1e-6}]]]
} -result 1

test delay-stored-low-outside {Q 1e-6 of the swing outside 10% before the rising edge fails} -body {
    collect [figures qbefore_rise_0 [expr {0.1 + 1e-6}]]
} -returnCodes error -match glob -result {*not at the stored value*}

test delay-stored-high-inside {Q 1e-6 inside 10% of the rail before the falling edge passes} -body {
    dict size [collect [figures qbefore_fall_0 [expr {0.9 + 1e-6}]]]
} -result 1

test delay-stored-high-outside {Q 1e-6 outside 10% of the rail before the falling edge fails} -body {
    collect [figures qbefore_fall_0 [expr {0.9 - 1e-6}]]
} -returnCodes error -match glob -result {*not at the stored value*}

test delay-not-positive {a delay of zero fails and is named} -body {
    collect [figures cell_fall_0 0]
} -returnCodes error -match glob -result {*cell_fall at load 0 is 0 s*}

test delay-missing-figure {a missing transition fails} -body {
    collect [dict remove [figures] fall_transition_0]
} -returnCodes error -match glob -result {*delay job '*': figure fall_transition_0 missing}

test delay-failed-job {a failed job fails the cell and names the job} -body {
    whetau::delay::collect $cell [list $job] [dict create [dict get $job id] {status failed message "ngspice exited with status 1" log x}]
} -returnCodes error -match glob -result {*delay job*failed: ngspice exited with status 1*}

test delay-no-result {a job without a result fails} -body {
    whetau::delay::collect $cell [list $job] {}
} -returnCodes error -match glob -result {*has no result*}

cleanupTests
