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
    foreach {name value} [list QSTORE [expr {1 - [dict get $map QEXP]}] CHANGE 1 CROSS -1 BACK -1 VMAX 0 VMIN 0] {
        if {![dict exists $values $name]} {
            dict set map $name $value
        }
    }
    set deck [whetau::deck::fill [whetau::read_file [file join $::cases criteria.sp]] $map]
    set figures [run_ok $deck {store passfail pushout pushout_closed passfail_closed dipped disturbance}]
    set out {}
    foreach name {store passfail pushout pushout_closed passfail_closed} {
        lappend out [expr {int([dict get $figures $name])}]
    }
    lappend out [expr {int([dict get $figures dipped])}] [dict get $figures disturbance]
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

# A change arc expected high that crossed 90% of the rail and then fell back to a low point
test criteria-dip-inside {an output that comes back 1 uV inside the rail tolerance after crossing it has not dipped} -body {
    set r [criteria [list CROSS 1e-9 BACK [expr {$vdd * (1 - $rail) + 1e-6}]]]
    lmap i {1 2 5} {lindex $r $i}
} -result {1 1 0}

test criteria-dip-outside {an output that comes back 1 uV outside it has dipped and fails pushout, not pass-fail} -body {
    set r [criteria [list CROSS 1e-9 BACK [expr {$vdd * (1 - $rail) - 1e-6}]]]
    lmap i {1 2 5} {lindex $r $i}
} -result {1 0 1}

test criteria-dip-low {an output expected low that rises back 1 uV over 10% of the rail has dipped} -body {
    set r [criteria [list QEXP 0 QPRE $vdd QEND 0 CROSS 1e-9 BACK [expr {$vdd * $rail + 1e-6}]]]
    lmap i {1 2 5} {lindex $r $i}
} -result {1 0 1}

test criteria-dip-never-crossed {an output that never crossed has no dip to judge} -body {
    lindex [criteria [list CROSS -1 BACK 0]] 5
} -result 0

# A still arc holding 1: its disturbance is the larger of the two distances from the stored level
proc still {vmax vmin} {
    criteria [list CHANGE 0 QEXP 1 QSTORE 1 QPRE $::vdd TCQ -1 VMAX $vmax VMIN $vmin]
}

test criteria-still-inside {a still arc whose output moves 1e-6 of the swing under 10% passes} -body {
    lrange [still $vdd [expr {$vdd * (1 - $rail + 1e-6)}]] 0 2
} -result {1 1 1}

test criteria-still-outside {a still arc whose output moves 1e-6 of the swing over 10% fails the disturbance criterion} -body {
    lrange [still $vdd [expr {$vdd * (1 - $rail - 1e-6)}]] 0 2
} -result {1 1 0}

test criteria-still-both-sides {the larger of the overshoot and the dip is the disturbance, in both orders} -body {
    list [format %.3f [lindex [still [expr {$vdd * 1.05}] [expr {$vdd * 0.98}]] 6]] \
        [format %.3f [lindex [still [expr {$vdd * 1.02}] [expr {$vdd * 0.95}]] 6]]
} -result {0.050 0.050}

test criteria-still-ends-wrong {a still arc whose output ends at the other rail fails both criteria} -body {
    lrange [criteria [list CHANGE 0 QEXP 0 QSTORE 0 QPRE 0 QEND $vdd TCQ -1 VMAX $vdd VMIN 0]] 0 2
} -result {1 0 0}

test criteria-still-store {a still arc checks the stored level it must keep, not the other one} -body {
    lindex [still $vdd $vdd] 0
} -result 1

test criteria-still-store-lost {a still arc whose output was not at the stored level before the arc fails the store check} -body {
    lindex [criteria [list CHANGE 0 QEXP 1 QSTORE 1 QPRE 0 TCQ -1 VMAX $vdd VMIN $vdd]] 0
} -result 0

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

# COLLECT
# Two side states of one SCE table at one point, with unequal values in both orders: the larger
# pushout is written with its own pass-fail value, and the transients of both are counted.
proc side_jobs {first second} {
    set jobs {}
    set results {}
    set index 0
    foreach values [list $first $second] side {{D 0 SCD 1} {D 1 SCD 0}} {
        lassign $values po pf
        set arc [whetau::constraint::arc sdfxtp_1 SCE CLK setup_rising rise_constraint $side]
        set id [list constraint sdfxtp_1 SCE CLK setup_rising rise_constraint side$index 0]
        lappend jobs [dict create id $id arc $arc side $index row 0 index_1 {0.01} index_2 {0.01}]
        dict set results $id [dict create status ok figures [dict replace $::good pushout_pass_0 $po passfail_pass_0 $pf steps_0 [expr {10 + $index}]]]
        incr index
    }
    set table [dict get [whetau::constraint::collect sky130_fd_sc_hd__sdfxtp_1 $jobs $results] {SCE CLK setup_rising}]
    list [dict get $table rise_constraint] [dict get $table rise_constraint_passfail] [dict get $table rise_constraint_side] \
        [dict get $table rise_constraint_steps]
}

test collect-sides-second {the second side state's larger pushout is written with its own pass-fail value} -body {
    side_jobs {1.5e-10 1.0e-10} {2.7e-10 2.5e-10}
} -result {2.7e-10 2.5e-10 1 21}

test collect-sides-first {the first side state's larger pushout is written with its own pass-fail value} -body {
    side_jobs {2.7e-10 2.5e-10} {1.5e-10 1.0e-10}
} -result {2.7e-10 2.5e-10 0 21}

# Two side states of one SCE table, each searched through two storing vectors, at one point:
# each side state's table is the larger over its vectors, and the larger of those is written.
# values holds {pushout passfail} of side 0 vectors 0 and 1, then side 1 vectors 0 and 1.
proc store_jobs {values {skip {}}} {
    set jobs {}
    set results {}
    set steps 10
    foreach {side index} {{D 0 SCD 1} 0 {D 1 SCD 0} 1} {
        set arc [whetau::constraint::arc sdfxtp_1 SCE CLK setup_rising rise_constraint $side]
        set store 0
        foreach vector [dict get [whetau::constraint::stimulus sdfxtp_1 $arc] VECTORS] {
            lassign [lindex $values [expr {2 * $index + $store}]] po pf
            set id [list constraint sdfxtp_1 SCE CLK setup_rising rise_constraint [whetau::constraint::variant $index $store] 0]
            if {$id ni $skip} {
                lappend jobs [dict create id $id arc [dict replace $arc store $vector] side $index store $store row 0 index_1 {0.01} index_2 {0.01}]
                dict set results $id [dict create status ok figures [dict replace $::good pushout_pass_0 $po passfail_pass_0 $pf steps_0 $steps]]
            }
            incr steps
            incr store
        }
    }
    set table [dict get [whetau::constraint::collect sky130_fd_sc_hd__sdfxtp_1 $jobs $results] {SCE CLK setup_rising}]
    list [dict get $table rise_constraint] [dict get $table rise_constraint_passfail] [dict get $table rise_constraint_side] \
        [dict get $table rise_constraint_store] [dict get $table rise_constraint_steps] \
        [dict get $table side_tables 0 rise_constraint] [dict get $table side_tables 0 rise_constraint_store] \
        [dict get $table side_tables 1 rise_constraint] [dict get $table side_tables 1 rise_constraint_store] \
        [dict get $table store_tables 1 1 rise_constraint_levels]
}

test collect-stores-first-side {the second vector is larger under the first side state and the first under the second, and the first side state is written} -body {
    store_jobs {{1.5e-10 1.0e-10} {2.0e-10 1.9e-10} {1.8e-10 1.7e-10} {1.0e-10 0.9e-10}}
} -result {2.0e-10 1.9e-10 0 1 46 2.0e-10 1 1.8e-10 0 {D 1 SCD 1 SCE 1}}

test collect-stores-second-side {the first vector is larger under the first side state and the second under the second, and the second side state is written} -body {
    store_jobs {{2.0e-10 1.9e-10} {1.5e-10 1.0e-10} {1.0e-10 0.9e-10} {2.2e-10 2.1e-10}}
} -result {2.2e-10 2.1e-10 1 1 46 2.0e-10 0 2.2e-10 1 {D 1 SCD 1 SCE 1}}

test collect-store-missing {a side state that lacks its first vector's table fails} -body {
    store_jobs {{2.0e-10 1.9e-10} {1.5e-10 1.0e-10} {1.0e-10 0.9e-10} {2.2e-10 2.1e-10}} \
        {{constraint sdfxtp_1 SCE CLK setup_rising rise_constraint side0 0}}
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 SCE CLK setup_rising rise_constraint: side state 0 storing vector 0 has no rise_constraint table}

test collect-store-report {the report names each edge's own storing levels, which differ between rise and fall} -body {
    set jobs {}
    set results {}
    foreach edge {rise_constraint fall_constraint} {
        set arc [whetau::constraint::arc sdfxtp_1 SCE CLK setup_rising $edge {D 0 SCD 1}]
        set store 0
        foreach vector [dict get [whetau::constraint::stimulus sdfxtp_1 $arc] VECTORS] {
            set id [list constraint sdfxtp_1 SCE CLK setup_rising $edge [whetau::constraint::variant 0 $store] 0]
            lappend jobs [dict create id $id arc [dict replace $arc store $vector] side 0 store $store row 0 index_1 {0.01} index_2 {0.01}]
            dict set results $id [dict create status ok figures [dict replace $::good pushout_pass_0 [expr {(1 + $store) * 1e-10}]]]
            incr store
        }
    }
    set cells [dict create sky130_fd_sc_hd__sdfxtp_1 [dict create delays {} capacitance {} \
        constraints [whetau::constraint::collect sky130_fd_sc_hd__sdfxtp_1 $jobs $results]]]
    set run [dict create jobs 4 cached 0 seconds 1.0 busy {} pool {workers 1 wall 1.0 share 0.5} \
        counts {constraint,cached 0} options {-steps constraint} cells $cells]
    lmap line [split [whetau::characterise::report $run command] \n] {
        expr {[regexp { store [0-9]+ \(.*pushout|store written} $line] ? [string map {sky130_fd_sc_hd__sdfxtp_1 sdfxtp_1} $line] : [continue]}
    }
} -result {{sdfxtp_1 SCE CLK setup_rising rise_constraint side 0 (D=0 SCD=1) store 0 (D=0 SCD=1 SCE=0) pushout: 100.00} {sdfxtp_1 SCE CLK setup_rising rise_constraint side 0 (D=0 SCD=1) store 1 (D=0 SCD=0 SCE=1) pushout: 200.00} {sdfxtp_1 SCE CLK setup_rising rise_constraint store written: 1} {sdfxtp_1 SCE CLK setup_rising fall_constraint side 0 (D=0 SCD=1) store 0 (D=0 SCD=1 SCE=1) pushout: 100.00} {sdfxtp_1 SCE CLK setup_rising fall_constraint side 0 (D=0 SCD=1) store 1 (D=1 SCD=1 SCE=0) pushout: 200.00} {sdfxtp_1 SCE CLK setup_rising fall_constraint store written: 1}}

test collect-side-failed {a failed side-state job fails the cell} -body {
    set arc [whetau::constraint::arc sdfxtp_1 SCE CLK setup_rising rise_constraint {D 0 SCD 1}]
    set id {constraint sdfxtp_1 SCE CLK setup_rising rise_constraint side0 0}
    whetau::constraint::collect sky130_fd_sc_hd__sdfxtp_1 [list [dict create id $id arc $arc side 0 row 0 index_1 {0.01} index_2 {0.01}]] \
        [dict create $id {status failed message "ngspice exited with status 1" log x}]
} -returnCodes error -match glob -result {*failed: ngspice exited with status 1*}

# ROW BEFORE
set arc {pin D related CLK type setup_rising edge fall_constraint}

test up-count {a row before with fewer values than slews fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01 0.5 1.5} {} {0.01 {1e-10 2e-10} {1e-10 2e-10}}
} -returnCodes error -result {the row before has 2 pushout and 2 pass-fail values for 3 slews}

test up-garbled {a row before with a value that is not a number fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01 0.5} {} {0.01 {1e-10 2e-10} {1e-10 2e-1O}}
} -returnCodes error -result {the row before has '2e-1O' where a number is expected}

test up-shape {a row before without its pass-fail values fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} {} {0.01 {1e-10}}
} -returnCodes error -result {the row before must be given as {slew pushout passfail}, got '0.01 {1e-10}'}

test next-row-open-point {a row whose row before did not hold its bracket is not built} -body {
    whetau::constraint::next_row dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} 0.01 {before before} \
        [dict create before [dict create status ok figures [dict replace $good bracket_0 0]]]
} -returnCodes error -match glob -result {constraint job 'before' point 0: the bracket does not hold*}

# TIME AFTER STORING
# A copy of dfxtp_2 under another name carries the time under test.
proc ready_of {value} {
    set body [whetau::cells::get dfxtp_2]
    dict set body ready $value
    whetau::cells::define sky130_fd_sc_hd__readycopy $body
    whetau::constraint::ready sky130_fd_sc_hd__readycopy
}

test ready-default {a cell without a time of its own starts the arc at the default} -body {
    whetau::constraint::ready dfxtp_2
} -result $whetau::constraint::ready

test ready-own {the scan flop starts the arc at its own time} -body {
    whetau::constraint::ready sdfxtp_1
} -result 2.18e-9

test ready-at-default {a time equal to the default is taken} -body {
    ready_of $whetau::constraint::ready
} -result $whetau::constraint::ready

test ready-below-default {a time 1e-12 s under the default fails} -body {
    ready_of [expr {$whetau::constraint::ready - 1e-12}]
} -returnCodes error -match glob -result {cell table: the ready time of sky130_fd_sc_hd__readycopy is '*', not a number of at least 0.68 ns}

test ready-garbled {a time that is not a number fails} -body {
    ready_of 2e-9s
} -returnCodes error -result {cell table: the ready time of sky130_fd_sc_hd__readycopy is '2e-9s', not a number of at least 0.68 ns}

test ready-in-deck {the deck places tready the cell's time after the last storing edge} -body {
    set deck [whetau::constraint::deck sdfxtp_1 tt_025C_1v80 [whetau::characterise::default_context sdfxtp_1] \
        [whetau::constraint::arc sdfxtp_1 D CLK setup_rising rise_constraint {SCE 0 SCD 0}] 0.01 {0.01}]
    regexp -inline {let tready = [^\n]*} $deck
} -result {{let tready = tmove + tfast + 2.1799999999999999e-09}}

# PARTNER ROW
test partner-missing-margin {a partner row without its first-point margin fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} {} {} {values {1e-10} offset 0}
} -returnCodes error -result {the partner row gives no margin: 'values {1e-10} offset 0'}

test partner-count {a partner row with more values than slews fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} {} {} {values {1e-10 2e-10} offset 0 margin 0}
} -returnCodes error -result {the partner row has 2 values for 1 slews}

test partner-garbled {a partner row value that is not a number fails} -body {
    whetau::constraint::deck dfxtp_2 tt_025C_1v80 {} $arc 0.5 {0.01} {} {} {values {1e-10} up {x} offset 0 margin 0}
} -returnCodes error -result {the partner row has 'x' where a number is expected}

# Rows of a partner are read from finished jobs: a setup row's values with their sign turned for
# the hold table, a sibling's as they are.
set row0 [dict replace $good pushout_pass_0 1.2e-10 passfail_pass_0 1.0e-10]
set row1 [dict replace $good pushout_pass_0 1.7e-10 passfail_pass_0 1.4e-10]
proc partner_deck {sign} {
    set links [dict create partner p1 partner_up p0 sign $sign offset 5e-11 margin 5e-11]
    set done [dict create p0 [dict create status ok figures $::row0] p1 [dict create status ok figures $::row1]]
    set deck [whetau::constraint::next_row dfxtp_2 tt_025C_1v80 [whetau::characterise::default_context dfxtp_2] \
        {pin D related CLK type hold_rising edge fall_constraint} 0.5 {0.01} 0.01 $links $done]
    list [regexp -inline {let partner_po\[0\] = \S+} $deck] [regexp -inline {let partner_up\[0\] = \S+} $deck] \
        [regexp -inline {let has_partner_up = \S+} $deck]
}

test partner-mirror {a hold row gets the setup row and the row before it with their signs turned} -body {
    partner_deck -1
} -result {{{let partner_po[0] = -1.7000000000000001e-10}} {{let partner_up[0] = -1.2000000000000000e-10}} {{let has_partner_up = 1}}}

test partner-sibling {a sibling's rows are taken as they are} -body {
    partner_deck 1
} -result {{{let partner_po[0] = 1.7000000000000001e-10}} {{let partner_up[0] = 1.2000000000000000e-10}} {{let has_partner_up = 1}}}

test partner-open-point {a partner row that did not close is not used} -body {
    set done [dict create p0 [dict create status ok figures [dict replace $row0 converged_0 0]]]
    whetau::constraint::next_row dfxtp_2 tt_025C_1v80 {} $arc 0.01 {0.01} 0 [dict create partner p0 sign 1 offset 0 margin 0] $done
} -returnCodes error -match glob -result {constraint job 'p0' point 0: the search did not close*}

# Links of the row jobs: each waits for the jobs listed before it that its deck reads.
proc links {cell cells} {
    set context [whetau::characterise::default_context $cell]
    set out {}
    foreach job [whetau::constraint::jobs [whetau::cells::full $cell] tt_025C_1v80 $context $cells] {
        set id [dict get $job id]
        if {[lindex $id 4] ni {hold_rising} || [lindex $id 5] ne "rise_constraint" || [lindex $id 0] ne "constraint" || [lindex $id 2] ne "D"} continue
        set after [expr {[dict exists $job after] ? [dict get $job after] : {}}]
        lappend out [lindex $id end] [lmap other $after {concat [lindex $other 1] [lindex $other 4] [lindex $other end]}]
        if {[dict exists $job build]} {
            set links [lindex [dict get $job build] end]
            lappend out [dict get $links sign]
        }
    }
    return $out
}

test jobs-mirror {a hold row waits for its row before and for the setup rows of its edge, with the sign turned} -body {
    links dfxtp_2 {dfxtp_2}
} -result {0 {{sky130_fd_sc_hd__dfxtp_2 setup_rising 0}} -1 1 {{sky130_fd_sc_hd__dfxtp_2 hold_rising 0} {sky130_fd_sc_hd__dfxtp_2 setup_rising 1} {sky130_fd_sc_hd__dfxtp_2 setup_rising 0}} -1 2 {{sky130_fd_sc_hd__dfxtp_2 hold_rising 1} {sky130_fd_sc_hd__dfxtp_2 setup_rising 2} {sky130_fd_sc_hd__dfxtp_2 setup_rising 1}} -1}

test jobs-mirror-other-grid {a hold table whose setup table has other constrained-pin slews follows it and interpolates its rows} -body {
    set context [whetau::characterise::default_context dfxtp_2]
    set key {D CLK setup_rising rise_constraint}
    dict set context grids $key index_2 {0.01 0.6 1.5}
    set out {}
    foreach job [whetau::constraint::jobs [whetau::cells::full dfxtp_2] tt_025C_1v80 $context {dfxtp_2}] {
        set id [dict get $job id]
        if {[lindex $id 4] ne "hold_rising" || [lindex $id 5] ne "rise_constraint"} continue
        set links [lindex [dict get $job build] end]
        lappend out [lindex $id end] [llength [dict get $job after]] [dict get $links partner_slews]
    }
    set out
} -result {0 1 {0.01 0.6 1.5} 1 3 {0.01 0.6 1.5} 2 3 {0.01 0.6 1.5}}

test jobs-mirror-missing-row {a hold row whose related-pin slew the setup grid lacks has no partner, and the next row no partner row before} -body {
    set context [whetau::characterise::default_context dfxtp_2]
    dict set context grids {D CLK hold_rising rise_constraint} index_1 {0.01 0.255 0.5 1.5}
    set out {}
    foreach job [whetau::constraint::jobs [whetau::cells::full dfxtp_2] tt_025C_1v80 $context {dfxtp_2}] {
        set id [dict get $job id]
        if {[lindex $id 4] ne "hold_rising" || [lindex $id 5] ne "rise_constraint"} continue
        set links [lindex [dict get $job build] end]
        lappend out [lindex $id end] [lmap name {partner partner_up} {expr {[dict exists $links $name] ? [lindex [dict get $links $name] end] : "-"}}]
    }
    set out
} -result {0 {0 -} 1 {- -} 2 {1 -} 3 {2 1}}

test resample-rows {partner values are interpolated onto other slews, held at the ends} -body {
    whetau::constraint::resample {0.01 0.5 1.5} {1.0 3.0 5.0} {0.01 0.255 0.83 1.5 2.0}
} -result {1.0 2.0 3.66 5.0 5.0}

test partner-other-slews {a partner row on other constrained-pin slews reaches the deck interpolated} -body {
    set row [dict replace $good pushout_pass_0 1e-10 passfail_pass_0 0.9e-10 pushout_pass_1 3e-10 passfail_pass_1 2.9e-10]
    foreach name {bracket store converged} {
        dict set row ${name}_1 1
    }
    foreach name {steps fallbacks tcqref} {
        dict set row ${name}_1 [dict get $row ${name}_0]
    }
    set links [dict create partner p0 sign -1 offset 5e-11 margin 5e-11 partner_slews {0.01 1.5}]
    set done [dict create p0 [dict create status ok figures $row]]
    set deck [whetau::constraint::next_row dfxtp_2 tt_025C_1v80 [whetau::characterise::default_context dfxtp_2] \
        {pin D related CLK type hold_rising edge fall_constraint} 0.01 {0.01 0.755} 0 $links $done]
    regexp -all -inline {let partner_po\[\d\] = \S+} $deck
} -result {{let partner_po[0] = -1.0000000000000000e-10} {let partner_po[1] = -2.0000000000000001e-10}}

test jobs-sibling {with dfxtp_2 in the run, the dfrtp_4 hold rows wait for the dfxtp_2 hold rows instead} -body {
    links dfrtp_4 {dfxtp_2 dfrtp_4}
} -result {0 {{sky130_fd_sc_hd__dfxtp_2 hold_rising 0}} 1 1 {{sky130_fd_sc_hd__dfrtp_4 hold_rising 0} {sky130_fd_sc_hd__dfxtp_2 hold_rising 1} {sky130_fd_sc_hd__dfxtp_2 hold_rising 0}} 1 2 {{sky130_fd_sc_hd__dfrtp_4 hold_rising 1} {sky130_fd_sc_hd__dfxtp_2 hold_rising 2} {sky130_fd_sc_hd__dfxtp_2 hold_rising 1}} 1}

test jobs-sibling-absent {without dfxtp_2 in the run, dfrtp_4 falls back to its own setup rows} -body {
    lindex [links dfrtp_4 {dfrtp_4}] 1
} -result {{sky130_fd_sc_hd__dfrtp_4 setup_rising 0}}

test jobs-sibling-steps-only {a sibling given for its steps only serves the setup rows of sdfxtp_1 D under both storing vectors, and its hold rows follow its own setup rows of the same vector} -body {
    set context [whetau::characterise::default_context sdfxtp_1]
    set out {}
    foreach job [whetau::constraint::jobs [whetau::cells::full sdfxtp_1] tt_025C_1v80 $context {dfxtp_2 sdfxtp_1}] {
        set id [dict get $job id]
        if {[lindex $id 2] ne "D" || [lindex $id 5] ne "rise_constraint" || [lindex $id end] != 0} continue
        set links [lindex [dict get $job build] end]
        lappend out [list [lindex $id 4] [lindex $id 6] {*}[lrange [dict get $links partner] 1 6] [dict get $links sign]]
    }
    set out
} -result {{setup_rising side0 sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint side0 1} {setup_rising side0-store1 sky130_fd_sc_hd__dfxtp_2 D CLK setup_rising rise_constraint side0 1} {hold_rising side0 sky130_fd_sc_hd__sdfxtp_1 D CLK setup_rising rise_constraint side0 -1} {hold_rising side0-store1 sky130_fd_sc_hd__sdfxtp_1 D CLK setup_rising rise_constraint side0-store1 -1}}

test order-sibling-first {a cell named as a sibling is put ahead, in either order given} -body {
    list [whetau::constraint::order {dfrtp_4 dlxtp_1 dfxtp_2}] [whetau::constraint::order {dfxtp_2 dfrtp_4}]
} -result {{dfxtp_2 dfrtp_4 dlxtp_1} {dfxtp_2 dfrtp_4}}

# the D entry of dfrtp_4 with its sibling replaced
proc sibling_entry {sibling} {
    set entry [lindex [whetau::cells::get sky130_fd_sc_hd__dfrtp_4 constraints] 0]
    dict set entry sibling $sibling
    whetau::constraint::sibling sky130_fd_sc_hd__dfrtp_4 $entry {sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfrtp_4}
}

test sibling-good {a sibling in the run gives its cell and margin} -body {
    sibling_entry {cell dfxtp_2 margin 3e-11}
} -result {sky130_fd_sc_hd__dfxtp_2 3e-11}

test sibling-no-cell {a sibling that names no cell fails} -body {
    sibling_entry {margin 3e-11}
} -returnCodes error -result {cell table: the D sibling of sky130_fd_sc_hd__dfrtp_4 names no cell}

test sibling-negative-margin {a sibling margin below 0 fails} -body {
    sibling_entry {cell dfxtp_2 margin -1e-12}
} -returnCodes error -result {cell table: the D sibling margin of sky130_fd_sc_hd__dfrtp_4 is '-1e-12', not a number of at least 0}

test sibling-self {a cell that names itself as its sibling fails} -body {
    sibling_entry {cell dfrtp_4}
} -returnCodes error -result {cell table: sky130_fd_sc_hd__dfrtp_4 names itself as its sibling}

test sibling-other-arc {a sibling without the same arc fails} -body {
    sibling_entry {cell dlxtp_1}
} -returnCodes error -result {cell table: the sibling sky130_fd_sc_hd__dlxtp_1 has no D arc against CLK of the same types under one side state}

# STIMULUS
# Each row: stored output, expected output, stored state, the constrained pin's storing level and
# the other inputs' storing levels, as read from the cell's function.
proc stimulus {cell pin related type edge {side ""}} {
    set s [whetau::constraint::stimulus $cell [whetau::constraint::arc $cell $pin $related $type $edge $side]]
    list [dict get $s DIRECTION] [dict get $s STORE] [dict get $s EXPECT] [dict get $s KIND] [dict get $s DSTORE] [dict get $s LEVELS]
}

test stimulus-flop {a flop's setup stores the level D leaves and its hold the level D goes to, so Q moves in both} -body {
    set out {}
    foreach type {setup_rising hold_rising} {
        foreach edge {rise_constraint fall_constraint} {
            lappend out [stimulus dfxtp_2 D CLK $type $edge]
        }
    }
    set out
} -result {{-1 0 1 1 0 {D 0}} {-1 1 0 1 1 {D 1}} {1 1 0 1 1 {D 1}} {1 0 1 1 0 {D 0}}}

test stimulus-scan-enable {SCE rising before the clock selects SCD, under each of its two side states} -body {
    list [stimulus sdfxtp_1 SCE CLK setup_rising rise_constraint {D 0 SCD 1}] \
        [stimulus sdfxtp_1 SCE CLK setup_rising rise_constraint {D 1 SCD 0}]
} -result {{-1 0 1 1 0 {D 0 SCD 1 SCE 0}} {-1 1 0 1 0 {D 1 SCD 0 SCE 0}}}

test stimulus-scan-in {SCD with SCE high is searched with D low and with D high, and Q moves under both} -body {
    list [stimulus sdfxtp_1 SCD CLK hold_rising rise_constraint {SCE 1 D 0}] \
        [stimulus sdfxtp_1 SCD CLK hold_rising rise_constraint {SCE 1 D 1}] \
        [stimulus sdfxtp_1 SCD CLK setup_rising fall_constraint {SCE 1 D 1}]
} -result {{1 1 0 1 1 {SCE 1 D 0 SCD 1}} {1 1 0 1 0 {SCE 0 D 1 SCD 0}} {-1 1 0 1 1 {SCE 1 D 1 SCD 1}}}

test stimulus-vectors-fewest {each level of the pin keeps its storing vector of fewest moves, whether that comes early or late in code order} -body {
    lmap side {{D 0 SCD 1} {D 1 SCD 0}} {
        dict get [whetau::constraint::stimulus sdfxtp_1 [whetau::constraint::arc sdfxtp_1 SCE CLK setup_rising rise_constraint $side]] VECTORS
    }
} -result {{{D 0 SCD 1 SCE 0} {D 0 SCD 0 SCE 1}} {{D 1 SCD 0 SCE 0} {D 1 SCD 1 SCE 1}}}

test stimulus-vectors-order {the vector of fewer moves comes first, and of equal moves the first in code order} -body {
    lmap {pin side} {SCD {SCE 1 D 0} SCE {D 0 SCD 1}} {
        dict get [whetau::constraint::stimulus sdfxtp_1 [whetau::constraint::arc sdfxtp_1 $pin CLK hold_rising rise_constraint $side]] VECTORS
    }
} -result {{{SCE 1 D 0 SCD 1} {SCE 0 D 1 SCD 0}} {{D 1 SCD 1 SCE 0} {D 0 SCD 1 SCE 1}}}

test stimulus-vectors-one {where the pin's other level cannot store the state there is one vector} -body {
    list [dict get [whetau::constraint::stimulus dfxtp_2 [whetau::constraint::arc dfxtp_2 D CLK hold_rising rise_constraint]] VECTORS] \
        [dict get [whetau::constraint::stimulus dfrtp_4 [whetau::constraint::arc dfrtp_4 D CLK setup_rising fall_constraint]] VECTORS] \
        [dict get [whetau::constraint::stimulus edfxtp_1 [whetau::constraint::arc edfxtp_1 DE CLK setup_rising rise_constraint {D 0}]] VECTORS]
} -result {{{D 1}} {{RESET_B 1 D 1}} {{D 1 DE 1}}}

# stimulus of SCE hold rise (D=0 SCD=1) stored through the given levels
proc stored {store {cell sdfxtp_1}} {
    set arc [whetau::constraint::arc $cell SCE CLK hold_rising rise_constraint {D 0 SCD 1}]
    dict set arc store $store
    set s [whetau::constraint::stimulus $cell $arc]
    list [dict get $s LEVELS] [dict get $s DSTORE] [dict get $s PRIOR]
}

test stimulus-store-given {a storing vector given with the arc is taken, in the order of the arc's levels} -body {
    list [stored {SCE 1 D 0 SCD 1}] [stored {D 1 SCD 0 SCE 0}]
} -result {{{D 0 SCD 1 SCE 1} 1 0} {{D 1 SCD 0 SCE 0} 0 0}}

test stimulus-store-wrong-state {a storing vector that stores the other state fails} -body {
    stored {D 0 SCD 0 SCE 1}
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 SCE hold_rising rise_constraint (D=0 SCD=1): D=0 SCD=0 SCE=1 does not store 1}

test stimulus-store-missing {a storing vector without a level for every input fails} -body {
    stored {D 0 SCE 1}
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 SCE hold_rising rise_constraint (D=0 SCD=1): the storing levels 'D 0 SCE 1' must give each of D, SCD, SCE once}

test stimulus-store-twice {a storing vector that gives an input twice fails} -body {
    stored {D 0 SCD 1 SCE 1 D 1}
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 SCE hold_rising rise_constraint (D=0 SCD=1): the storing levels 'D 0 SCD 1 SCE 1 D 1' must give each of D, SCD, SCE once}

test stimulus-store-odd {a storing vector that is not a list of pairs fails with the arc's message} -body {
    stored {D 0 SCD 1 SCE}
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 SCE hold_rising rise_constraint (D=0 SCD=1): the storing levels 'D 0 SCD 1 SCE' must give each of D, SCD, SCE once}

test stimulus-store-garbled {a storing level that is not 0 or 1 fails} -body {
    stored {D 0 SCD high SCE 1}
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 SCE hold_rising rise_constraint (D=0 SCD=1): the storing levels give 'high' for SCD, not 0 or 1}

test stimulus-store-latch {a latch given storing levels other than the arc's own fails} -body {
    set arc [whetau::constraint::arc dlxtp_1 D GATE setup_falling rise_constraint]
    dict set arc store {D 1}
    whetau::constraint::stimulus dlxtp_1 $arc
} -returnCodes error -result {sky130_fd_sc_hd__dlxtp_1 D setup_falling rise_constraint (no side state): a latch or clock gate stores the arc's own levels, not D=1}

test stimulus-enable-still {DE falling before the clock must leave Q at the stored level, which differs from D} -body {
    list [stimulus edfxtp_1 DE CLK setup_rising fall_constraint {D 0}] [stimulus edfxtp_1 DE CLK hold_rising rise_constraint {D 1}]
} -result {{-1 1 1 0 1 {D 1 DE 1}} {1 0 0 0 1 {D 0 DE 1}}}

test stimulus-latch {the latch setup must carry D through, its hold must keep the level it closed on} -body {
    list [stimulus dlxtp_1 D GATE setup_falling fall_constraint] [stimulus dlxtp_1 D GATE hold_falling fall_constraint]
} -result {{-1 1 0 1 1 {D 1}} {1 1 1 0 1 {D 1}}}

test stimulus-clock-gate {the gate pulses GCLK where GATE was high at the clock edge and stays low otherwise} -body {
    set out {}
    foreach type {setup_rising hold_rising} {
        foreach edge {rise_constraint fall_constraint} {
            lappend out [lrange [stimulus dlclkp_2 GATE CLK $type $edge] 1 3]
        }
    }
    set out
} -result {{0 1 1} {0 0 0} {0 0 0} {0 1 1}}

test stimulus-bad-type {a timing type that is not setup or hold fails} -body {
    whetau::constraint::stimulus dfxtp_2 {pin D related CLK type recovery_rising edge rise_constraint side {} kind change}
} -returnCodes error -match glob -result {*not setup or hold*}

test stimulus-wrong-sense {a latch arc given as a rising type fails} -body {
    whetau::constraint::stimulus dlxtp_1 {pin D related GATE type setup_rising edge rise_constraint side {} kind change}
} -returnCodes error -match glob -result {*closes on GATE falling*}

test stimulus-kind-mismatch {DE falling before the clock marked change fails, because Q cannot move} -body {
    whetau::constraint::stimulus edfxtp_1 {pin DE related CLK type setup_rising edge fall_constraint side {D 0} kind change}
} -returnCodes error -match glob -result {*marks it change, but no stored state makes the output move*}

test stimulus-side-missing {a side state without a level for every other input fails} -body {
    whetau::constraint::stimulus sdfxtp_1 {pin SCE related CLK type setup_rising edge rise_constraint side {D 0} kind change}
} -returnCodes error -match glob -result {*gives no level 0 or 1 for SCD*}

test stimulus-side-hidden {a side state under which the pin does not show at Q fails} -body {
    whetau::constraint::stimulus sdfxtp_1 {pin SCE related CLK type setup_rising edge rise_constraint side {D 0 SCD 0} kind change}
} -returnCodes error -match glob -result {*no stored state*}

test stimulus-side-clear {a side state that holds the flop in clear fails} -body {
    whetau::constraint::stimulus dfrtp_4 {pin D related CLK type setup_rising edge rise_constraint side {RESET_B 0} kind change}
} -returnCodes error -match glob -result {*clear or preset*}

test stimulus-side-garbled {a side level that is not 0 or 1 fails} -body {
    whetau::constraint::stimulus dfrtp_4 {pin D related CLK type setup_rising edge rise_constraint side {RESET_B high} kind change}
} -returnCodes error -match glob -result {*the side state: RESET_B has level 'high', not 0 or 1}

test arc-no-entry {an arc the cell table does not have fails} -body {
    whetau::constraint::arc dfxtp_2 CLK D setup_rising rise_constraint
} -returnCodes error -result {cell table: sky130_fd_sc_hd__dfxtp_2 has no setup_rising arc of CLK against D}

test arc-bad-edge {a table that is not rise_constraint or fall_constraint fails} -body {
    whetau::constraint::arc dfxtp_2 D CLK setup_rising rise_transition
} -returnCodes error -result {constraint table 'rise_transition' is not rise_constraint or fall_constraint}

test arc-unknown-side {a side state the cell table does not list fails} -body {
    whetau::constraint::arc sdfxtp_1 SCE CLK setup_rising rise_constraint {D 1 SCD 1}
} -returnCodes error -result {cell table: sky130_fd_sc_hd__sdfxtp_1 SCE has no side state 'D 1 SCD 1'}

# SIDE STATES
# Two side states' tables with unequal values in both orders: each point takes the larger.
test worst-both-orders {the larger of two side states is picked at every point, whichever is first} -body {
    set a {{1e-10 3e-10} {-2e-10 5e-11}}
    set b {{2e-10 1e-10} {-1e-10 4e-11}}
    list [whetau::constraint::worst [list $a $b]] [whetau::constraint::worst [list $b $a]]
} -result {{{{2e-10 3e-10} {-1e-10 5e-11}} {{1 0} {1 0}}} {{{2e-10 3e-10} {-1e-10 5e-11}} {{0 1} {0 1}}}}

test worst-garbled {a side-state table with a value that is not a number fails} -body {
    whetau::constraint::worst {{{1e-10 x}} {{1e-10 2e-10}}}
} -returnCodes error -result {side-state table holds 'x', not a number}

test worst-shape {side-state tables of different shapes fail} -body {
    whetau::constraint::worst {{{1e-10 2e-10}} {{1e-10}}}
} -returnCodes error -result {side-state tables differ in shape}

test worst-none {no table to pick from fails} -body {
    whetau::constraint::worst {}
} -returnCodes error -result {no table to pick the worst from}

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
