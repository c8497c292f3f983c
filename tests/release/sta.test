source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [whetau::builddir tests release sta]
file delete -force $outdir

proc timed {name liberty {left_out {}}} {
    whetau::sta::run flops $liberty [file join $::outdir $name] "" $::corner $left_out
}

# THE FLOP DESIGN ON THE RELEASE LIBERTY

# A check whose both tables the release left out of its Liberty (its report lists them) has no
# constraint; one edge left out leaves the other timed.
set left_out [expr {[catch release_left_out found] ? {} : $found}]
proc expected_rows {rows} {
    lmap row $rows {
        lassign $row cell pin check
        if {[list $cell $pin $check rise] in $::left_out && [list $cell $pin $check fall] in $::left_out} {
            lset row 3 {left out of the Liberty}
        }
        set row
    }
}

test sta-design {every cell kind is timed, with the check OpenSTA reports for each} -body {
    set rows {}
    dict for {key entry} [dict get [timed design [release_liberty] [release_left_out]] summary] {
        lappend rows [list {*}$key [dict get $entry constraint] [lindex [dict get $entry endpoint] 1]]
    }
    join [lsort $rows] \n
} -result [join [lsort [expected_rows {
    {sky130_fd_sc_hd__dfxtp_2 D setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__dfxtp_2 D hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__dfrtp_4 D setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__dfrtp_4 D hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__sdfxtp_1 D setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__sdfxtp_1 D hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__sdfxtp_1 SCD setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__sdfxtp_1 SCD hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__sdfxtp_1 SCE setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__sdfxtp_1 SCE hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__edfxtp_1 D setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__edfxtp_1 D hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__edfxtp_1 DE setup {library setup time} edge-triggered}
    {sky130_fd_sc_hd__edfxtp_1 DE hold {library hold time} edge-triggered}
    {sky130_fd_sc_hd__dlxtp_1 D setup {library setup time (time borrowing)} level-sensitive}
    {sky130_fd_sc_hd__dlxtp_1 D hold {library hold time} level-sensitive}
    {sky130_fd_sc_hd__dlclkp_2 GATE setup {library setup time} clock}
    {sky130_fd_sc_hd__dlclkp_2 GATE hold {library hold time} clock}
}]] \n]

test sta-log-clean {the log of the design has no warning and a report for each check and edge} -body {
    set text [whetau::read_file [dict get [timed clean [release_liberty] [release_left_out]] log]]
    list [regexp -all -nocase {warning} $text] [regexp -all -line {^@@ check \S+ (setup|hold) (rise|fall)$} $text]
} -result {0 144}

# PLANTED LIBERTY FAULTS

test sta-no-rise-table {a setup group without its rise table fails on the rising edge only} -body {
    set code [catch {timed no_rise [copy_of no_rise {without_timing sky130_fd_sc_hd__edfxtp_1 DE setup_rising rise_constraint}]} message]
    list $code [string match {*/DE setup rise has no constraint*} $message] [string match {*DE setup fall*} $message] \
        [string match {*/D setup*} $message]
} -result {1 1 0 0}

test sta-no-latch-setup {the latch without its setup_falling group fails} -body {
    timed no_latch_setup [copy_of no_latch_setup {without_timing sky130_fd_sc_hd__dlxtp_1 D setup_falling {}}]
} -returnCodes error -match glob -result {OpenSTA: */D setup rise has no constraint (No paths found)*}

cleanupTests
