source [file join [file dirname [info script]] common.tcl]

set cases [file join [file dirname [info script]] cases]
set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80
set context [whetau::characterise::default_context $cell $corner]

# figures of a slave job that closed its bracket, for the result checks
set good {balance -4.3394517898559586e-11 pass_end -4.3394565582275404e-11 fail_end -4.3394470214843763e-11
    tau_efold 8.6936e-11 t1 4.33452e-10 t2 5.20388e-10 master_fall 1.414622 slave_fall 8.282495e-05 steps 26
    bracket_ok 1 store_ok 1 resolved 1 closed 1 pair_ok 1 efold 1}

# DECK
test slave-deck {the slave deck watches the slave nets and ends the capture pulse after the set width} -body {
    set deck [whetau::slave::deck $cell $corner $context slave rise early]
    list [expr {[regexp -line {^\s*let width = (-?[0-9]\.[0-9]{16}e[-+][0-9]+)$} $deck -> width] && $width == 2.5e-10}] \
        [regexp {v\(xdut\.a_891_413#\) - v\(xdut\.a_1059_315#\)} $deck] \
        [regexp {v\(xdut\.a_466_413#\) - v\(xdut\.a_634_159#\)} $deck] \
        [regexp -line {^    let tfall = tclk \+ width} $deck]
} -result {1 1 1 1}

test slave-deck-literals {every time the slave deck takes from Tcl is a 17-digit literal} -body {
    set deck [whetau::slave::deck $cell $corner $context slave fall late -bracket {-2e-11 5e-11}]
    set out {}
    foreach name {tmax ready settle resolution spread lo hi} {
        if {![regexp -line "^let $name = (\\S+)\$" $deck -> value] || ![regexp {^-?[0-9]\.[0-9]{16}e[-+][0-9]+$} $value]} {
            lappend out $name
        }
    }
    set out
} -result {}

test slave-master-loop {a master loop given to the slave job fails} -body {
    whetau::slave::job $cell $corner $context master rise early
} -returnCodes error -result {tau slave: loop master of sky130_fd_sc_hd__dfxtp_2 is not a slave loop}

test slave-width-garbled {a capture pulse that is not a positive number fails} -body {
    set out {}
    foreach width {0 -1e-10 250ps} {
        set bad $context
        dict set bad width $width
        lappend out [catch {whetau::slave::deck $cell $corner $bad slave rise early} message] $message
    }
    set out
} -result {1 {tau slave: capture pulse '0' is not a positive number} 1 {tau slave: capture pulse '-1e-10' is not a positive number} 1 {tau slave: capture pulse '250ps' is not a positive number}}

test slave-bracket-garbled {a bracket that is not two numbers, early first, fails} -body {
    set out {}
    foreach bracket {{-2e-11} {5e-11 -2e-11} {x 5e-11}} {
        lappend out [catch {whetau::slave::deck $cell $corner $context slave rise early -bracket $bracket}]
    }
    set out
} -result {1 1 1}

# LOOP NETS
test slave-net-missing {a slave net that is not in the netlist fails by name} -setup {
    set saved $whetau::cells::table
    whetau::cells::define $cell [dict replace [whetau::cells::get $cell] loops \
        {master {a_466_413# a_634_159#} slave {a_891_413# a_999_999#}}]
} -body {
    whetau::slave::job $cell $corner $context slave rise early
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -match glob -result {loop slave of sky130_fd_sc_hd__dfxtp_2: net a_999_999# is not in the subcircuit of */sky130_fd_sc_hd__dfxtp_2.spice}

test slave-no-master {a slave whose cell names no master loop fails, because the deck watches the master too} -setup {
    set saved $whetau::cells::table
    whetau::cells::define $cell [dict replace [whetau::cells::get $cell] loops {slave {a_891_413# a_1059_315#}}]
} -body {
    whetau::slave::job $cell $corner $context slave rise early
} -cleanup {
    set whetau::cells::table $saved
} -returnCodes error -result {cell table: sky130_fd_sc_hd__dfxtp_2 has no loop 'master' (loops: slave)}

test slave-latch-refused {a latch has no slave stimulus and fails} -body {
    whetau::slave::job dlxtp_1 $corner [whetau::characterise::default_context dlxtp_1 $corner] slave rise early
} -returnCodes error -match glob -result {cell table: sky130_fd_sc_hd__dlxtp_1 has no loop 'slave'*}

# RESULT
test slave-result {a closed slave search gives its balance, e-fold and the master differential at CLK fall} -body {
    set result [whetau::slave::result $good]
    list [dict get $result balance] [dict get $result steps] [dict get $result master_fall]
} -result {-4.3394517898559586e-11 26 1.414622}

test slave-result-checks {the master's bracket and e-fold checks hold on a slave job} -body {
    list [catch {whetau::slave::result [dict replace $good closed 0]}] [catch {whetau::slave::result [dict replace $good efold 0]}]
} -result {1 1}

test slave-figure-missing {a missing master differential fails by name} -body {
    whetau::slave::result [dict remove $good master_fall] "tau slave job"
} -returnCodes error -result {tau slave job: figure master_fall missing}

test slave-figure-garbled {a garbled slave differential fails by name} -body {
    whetau::slave::result [dict replace $good slave_fall 8e-5V]
} -returnCodes error -result {tau slave: figure slave_fall is '8e-5V', not a number}

# RUNS
# Both data edges on the early side, and a starting bracket whose two ends keep the old value.
set jobs [list [whetau::slave::job $cell $corner $context slave rise early] \
    [whetau::slave::job $cell $corner $context slave fall early] \
    [dict replace [whetau::slave::job $cell $corner $context slave rise early -bracket {-2e-11 5e-11}] id late-bracket]]
set runs [whetau::pool::run $jobs -jobs 3 -label slave]

proc figures_of {runs id} {
    set result [dict get $runs $id]
    if {[dict get $result status] ne "ok"} {
        error "job $id failed: [dict get $result message]"
    }
    return [dict get $result figures]
}

foreach edge {rise fall} {
    test slave-run-$edge "dfxtp_2 slave, data $edge, early side: a closed bracket and a plausible tau_efold" -body {
        set id [list tau balance $cell slave $edge early]
        set result [whetau::slave::result [figures_of $runs $id] $id]
        set width [expr {[dict get $result fail_end] - [dict get $result pass_end]}]
        list [expr {$width > 0 && $width < 1e-16}] \
            [expr {[dict get $result balance] > -3.5e-10 && [dict get $result balance] < 5e-11}] \
            [expr {[dict get $result tau_efold] > 2e-11 && [dict get $result tau_efold] < 2e-10}] \
            [expr {[dict get $result t1] > 0 && [dict get $result t2] > [dict get $result t1]}] \
            [expr {[dict get $result slave_fall] < $whetau::balance::low}] \
            [dict get $result steps]
    } -result {1 1 1 1 1 26}
}

test slave-bracket-fails {a starting bracket whose early end keeps the old value fails the job} -body {
    whetau::slave::result [figures_of $runs late-bracket] late-bracket
} -returnCodes error -result {late-bracket: the bracket does not hold (its early end must capture the new value and its late end keep the old)}

# LOG SLOPE
# A second measurement of the slave's tau: the data edge 1 fs and 10 fs before the rising
# edge's balance, and the time from CLK fall at which the slave differential last crosses 0.5 V.
# The difference over ln(10) is the log slope of the slave's own resolution curve, and it must
# lie within 15% of tau_efold, which a factor of 2 either way cannot.
set rise_id [list tau balance $cell slave rise early]
set rise [whetau::slave::result [figures_of $runs $rise_id] $rise_id]
set map [whetau::slave::map $cell $corner $context slave rise early]
dict set map BALANCE [whetau::literal [dict get $rise balance]]
dict set map LEVEL 0.5
dict set map NEAR [whetau::literal 1e-15]
dict set map FAR [whetau::literal 1e-14]
set level_job [dict create id slave-level figures {t_0 t_1} may_fail {} \
    deck [whetau::deck::fill [whetau::read_file [file join $cases slave-level.sp]] $map]]
set level_runs [whetau::pool::run [list $level_job] -jobs 1 -label slave]

proc within {slope efold share} {
    return [expr {abs($slope / $efold - 1) <= $share}]
}

test slave-log-slope {the log slope of the slave's resolution lies within 15% of tau_efold} -body {
    set figures [figures_of $level_runs slave-level]
    set near [dict get $figures t_0]
    set far [dict get $figures t_1]
    set slope [expr {($near - $far) / log(10)}]
    list [expr {$far > 0 && $near > $far}] [within $slope [dict get $rise tau_efold] 0.15]
} -result {1 1}

test slave-log-slope-limits {the comparison takes 14% and refuses 16% and a factor of 2 either way} -body {
    list [within 1.14 1.0 0.15] [within 0.86 1.0 0.15] [within 1.16 1.0 0.15] [within 0.84 1.0 0.15] \
        [within 2.0 1.0 0.15] [within 0.5 1.0 0.15]
} -result {1 1 0 0 0 0}

cleanupTests
