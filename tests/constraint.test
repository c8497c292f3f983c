source [file join [file dirname [info script]] common.tcl]

set cases [file join [file dirname [info script]] cases constraint]

proc run_one {deck figures {may_fail {}}} {
    set results [whetau::pool::run [list [dict create id one deck $deck figures $figures may_fail $may_fail]] -jobs 1 -cache 0 -label test]
    return [dict get $results one]
}

proc run_ok {deck figures {may_fail {}}} {
    set result [run_one $deck $figures $may_fail]
    if {[dict get $result status] ne "ok"} {
        error "job failed: [dict get $result message]"
    }
    return [dict get $result figures]
}

# CRITERIA
# The testbench runs the template's own criteria and closing fragments on given values.
proc criteria {values} {
    set map [dict create VDD 1.8 QEXP 1 RAIL $whetau::constraint::rail PUSHOUT $whetau::constraint::pushout \
        TOLERANCE [whetau::literal $whetau::constraint::tolerance] QPRE 0 QEND 1.8 TCQ 3e-10 TCQREF 3e-10 \
        POA 1e-10 POB 0 PFA 1e-10 PFB 0 PFSEEN 1 \
        CRITERIA [whetau::deck::fragment criteria] CLOSED [whetau::deck::fragment closed]]
    dict for {key value} $values {
        dict set map $key [whetau::literal $value]
    }
    dict set map PFSEEN [expr {[dict exists $values PFSEEN] ? [dict get $values PFSEEN] : 1}]
    set deck [whetau::deck::fill [whetau::read_file [file join $::cases criteria.sp]] $map]
    set figures [run_ok $deck {store passfail pushout pushout_closed passfail_closed}]
    set out {}
    foreach name {store passfail pushout pushout_closed passfail_closed} {
        lappend out [expr {int([dict get $figures $name])}]
    }
    return $out
}

set vdd 1.8
set rail $whetau::constraint::rail
set push $whetau::constraint::pushout
set tol $whetau::constraint::tolerance

test criteria-rail-high-inside {Q 1 uV inside 10% of the rail passes} -body {
    lindex [criteria [list QEND [expr {$vdd * (1 - $rail) + 1e-6}]]] 1
} -result 1

test criteria-rail-high-outside {Q 1 uV outside 10% of the rail fails} -body {
    lindex [criteria [list QEND [expr {$vdd * (1 - $rail) - 1e-6}]]] 1
} -result 0

test criteria-rail-low-inside {Q expected low, 1 uV inside the limit, passes} -body {
    lindex [criteria [list QEXP 0 QPRE $vdd QEND [expr {$vdd * $rail - 1e-6}]]] 1
} -result 1

test criteria-rail-low-outside {Q expected low, 1 uV outside the limit, fails} -body {
    lindex [criteria [list QEXP 0 QPRE $vdd QEND [expr {$vdd * $rail + 1e-6}]]] 1
} -result 0

test criteria-pushout-inside {clock-to-Q just under 1.1 times the loose value passes} -body {
    lindex [criteria [list TCQ [expr {$push * 3e-10 - 1e-16}]]] 2
} -result 1

test criteria-pushout-outside {clock-to-Q just over 1.1 times the loose value fails} -body {
    lindex [criteria [list TCQ [expr {$push * 3e-10 + 1e-16}]]] 2
} -result 0

test criteria-pushout-sentinel {a failed clock-to-Q measure never passes pushout} -body {
    lindex [criteria [list TCQ -1]] 2
} -result 0

test criteria-pushout-needs-passfail {a fast Q that ends at the wrong value fails pushout} -body {
    lrange [criteria [list QEND [expr {$vdd * (1 - $rail) - 1e-3}]]] 1 2
} -result {0 0}

test criteria-store-inside {Q 1 uV inside the limit before the measured edge counts as stored} -body {
    lindex [criteria [list QPRE [expr {$vdd * $rail - 1e-6}]]] 0
} -result 1

test criteria-store-outside {Q 1 uV outside the limit before the measured edge is not stored} -body {
    lindex [criteria [list QPRE [expr {$vdd * $rail + 1e-6}]]] 0
} -result 0

test criteria-closed-inside {a bracket 1e-17 s under 0.5 ps is closed} -body {
    lrange [criteria [list POA [expr {$tol - 1e-17}] POB 0 PFA [expr {$tol - 1e-17}] PFB 0]] 3 4
} -result {1 1}

test criteria-closed-outside {a bracket 1e-17 s over 0.5 ps is open} -body {
    lrange [criteria [list POA [expr {$tol + 1e-17}] POB 0 PFA [expr {$tol + 1e-17}] PFB 0]] 3 4
} -result {0 0}

test criteria-closed-unseen {a pass-fail bracket whose failing end was never simulated is open} -body {
    lrange [criteria [list POA [expr {$tol - 1e-17}] POB 0 PFA [expr {$tol - 1e-17}] PFB 0 PFSEEN 0]] 3 4
} -result {1 0}

# POINT CHECKS
set good {pushout_pass_0 2e-10 passfail_pass_0 1.5e-10 steps_0 20 fallbacks_0 0 tcqref_0 3e-10 bracket_0 1 store_0 1 converged_0 1}

test point-good {a closed point gives its pushout and pass-fail values} -body {
    lrange [whetau::constraint::point job $good 0] 0 1
} -result {2e-10 1.5e-10}

test point-bracket {a point whose bracket does not hold fails} -body {
    whetau::constraint::point job [dict replace $good bracket_0 0] 0
} -returnCodes error -match glob -result {*bracket does not hold*}

test point-store {a point whose stored value was lost fails} -body {
    whetau::constraint::point job [dict replace $good store_0 0] 0
} -returnCodes error -match glob -result {*stored value*}

test point-open {a point whose search did not close fails} -body {
    whetau::constraint::point job [dict replace $good converged_0 0] 0
} -returnCodes error -match glob -result {*did not close*}

test point-missing {a point with a missing figure fails} -body {
    whetau::constraint::point job [dict remove $good converged_0] 0
} -returnCodes error -result {constraint job 'job' point 0: figure converged_0 missing}

# ROW BEFORE
set arc {pin D related CLK type setup_rising edge fall_constraint}

test up-count {a row before with fewer values than slews fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01 0.5 1.5} {} {0.01 {1e-10 2e-10}}
} -returnCodes error -result {the row before has 2 values for 3 slews}

test up-garbled {a row before with a value that is not a number fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01 0.5} {} {0.01 {1e-10 2e-1O}}
} -returnCodes error -result {the row before has '2e-1O' where a number is expected}

test up-shape {a row before that is not a slew and its values fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} {} {0.01}
} -returnCodes error -result {the row before must be given as {slew values}, got '0.01'}

test next-row-open-point {a row whose row before did not hold its bracket is not built} -body {
    whetau::constraint::next_row dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} 0.01 before \
        [dict create before [dict create status ok figures [dict replace $good bracket_0 0]]]
} -returnCodes error -match glob -result {constraint job 'before' point 0: the bracket does not hold*}

# STIMULUS
test stimulus-arcs {each arc stores the value that makes the outcome visible} -body {
    set out {}
    foreach type {setup_rising hold_rising} {
        foreach edge {rise_constraint fall_constraint} {
            set s [whetau::constraint::stimulus $type $edge]
            lappend out [list [dict get $s DIRECTION] [dict get $s STORE] [dict get $s PRIOR] [dict get $s FROM] [dict get $s TO] [dict get $s EXPECT]]
        }
    }
    set out
} -result {{-1 0 0 0 1 1} {-1 1 1 1 0 0} {1 1 0 0 1 0} {1 0 1 1 0 1}}

test stimulus-bad-type {a timing type that is not setup or hold fails} -body {
    whetau::constraint::stimulus recovery_rising rise_constraint
} -returnCodes error -match glob -result {*not setup or hold*}

# OFFSET PRECISION
# The constrained edge is placed 1 ps before a reference edge, and again 1e-16 s further.
proc lead {offset} {
    set deck [whetau::deck::fill [whetau::read_file [file join $::cases offset.sp]] \
        [dict create OFFSET [whetau::literal $offset] STIMULUS [whetau::deck::fragment stimulus]]]
    dict get [run_ok $deck r_lead] r_lead
}

test constraint-offset-1e-16 {a 1e-16 s change of the offset moves the edge by 1e-16 s} -body {
    set a [lead 1e-12]
    set b [lead [expr {1e-12 + 1e-16}]]
    list [format %.3e $a] [format %.3e [expr {$b - $a}]]
} -result {1.000e-12 1.000e-16}

cleanupTests
