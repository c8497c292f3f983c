source [file join [file dirname [info script]] common.tcl]

# STEP CHECK
set limit $whetau::constraint::step_limit

test step-inside {a shift 1e-16 s under the limit is accepted} -body {
    whetau::constraint::step_ok [list pushout 1e-10 passfail 9e-11] [list pushout [expr {1e-10 + $limit - 1e-16}] passfail 9e-11]
} -result 1

test step-outside {a shift 1e-16 s over the limit is not accepted} -body {
    whetau::constraint::step_ok [list pushout 1e-10 passfail 9e-11] [list pushout [expr {1e-10 + $limit + 1e-16}] passfail 9e-11]
} -result 0

test step-worst-order {the larger of the two shifts is taken in either order} -body {
    list [format %.3e [whetau::constraint::step_shift {pushout 1e-10 passfail 9e-11} {pushout 1.0002e-10 passfail 9.001e-11}]] \
         [format %.3e [whetau::constraint::step_shift {pushout 1e-10 passfail 9e-11} {pushout 1.00001e-10 passfail 9.02e-11}]]
} -result {2.000e-14 2.000e-13}

test step-missing {a run without its pass-fail value fails} -body {
    whetau::constraint::step_shift {pushout 1e-10} {pushout 1e-10 passfail 9e-11}
} -returnCodes error -match glob -result {*passfail is missing*}

test step-garbled {a value that is not a number fails} -body {
    whetau::constraint::step_shift {pushout 1e-10 passfail x} {pushout 1e-10 passfail 9e-11}
} -returnCodes error -match glob -result {*not a number*}

# CONVERGENCE RUN
# The template's step against a quarter of it: dfxtp_2 at the arc and point of design review
# finding 6, and one arc of each new kind (latch D to Q pushout, clock gate pulse, still arc).
set arcs {
    {dfxtp_2 D CLK setup_rising fall_constraint {}}
    {dlxtp_1 D GATE setup_falling rise_constraint {}}
    {dlclkp_2 GATE CLK hold_rising fall_constraint {}}
    {edfxtp_1 DE CLK setup_rising fall_constraint {D 1}}
}
set jobs {}
foreach name $arcs {
    lassign $name cell pin related type edge side
    set arc [whetau::constraint::arc $cell $pin $related $type $edge $side]
    foreach step [list $whetau::constraint::tmax [expr {$whetau::constraint::tmax / 4.0}]] {
        set context [whetau::characterise::default_context $cell tt_025C_1v80 [list tmax=$step]]
        dict set context tolerance 0.01e-12
        lappend jobs [dict create id [list $name $step] deck [whetau::constraint::deck $cell tt_025C_1v80 $context $arc 0.01 {0.01}] \
            figures [whetau::constraint::figures 1] may_fail $whetau::constraint::may_fail]
    }
}
set results [whetau::pool::run $jobs -jobs 4 -label convergence]

foreach name $arcs {
    test convergence-step-[join [lrange $name 0 4] -] "[join $name { }] at 0.01 ns moves less than 0.1 ps at a quarter of the step" -body {
        set runs {}
        foreach step [list $whetau::constraint::tmax [expr {$whetau::constraint::tmax / 4.0}]] {
            set result [dict get $results [list $name $step]]
            if {[dict get $result status] ne "ok"} {
                error "run failed: [dict get $result message]"
            }
            set figures [dict get $result figures]
            whetau::constraint::point [list $name $step] $figures 0
            lappend runs [dict create pushout [dict get $figures pushout_pass_0] passfail [dict get $figures passfail_pass_0]]
        }
        whetau::constraint::step_ok {*}$runs
    } -result 1
}

cleanupTests
