source [file join [file dirname [info script]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80
set context [whetau::characterise::default_context $cell $corner]
set cases [file join $::whetau_root tests cases capacitance]
set figures {rise_capacitance fall_capacitance}

proc run_jobs {jobs} {
    set results [whetau::pool::run $jobs -jobs 3 -cache 1 -label capacitance]
    dict for {id result} $results {
        if {[dict get $result status] ne "ok"} {
            error "$id failed: [dict get $result message]"
        }
    }
    return $results
}

proc within {value expected bound} {
    expr {abs($value - $expected) <= $bound * $expected ? "within" : "$value against $expected"}
}

# placeholders of a deck around one subcircuit of elements.sp, pin A on net a
proc element_map {name} {
    global corner cases context
    set conditions [whetau::corner::get $corner]
    return [dict create CELL $name CORNER $corner PIN A NET a MODELS "" \
        NETLIST [file join $cases elements.sp] TEMP [dict get $conditions temp] VDD [dict get $conditions vdd] \
        OPTIONS [whetau::deck::option_line [dict get $context options]] INSTANCE "xdut a $name" \
        SIDE "" OUTPUT_LOAD "" RESISTANCE 1e4]
}

# CHARGE OVER THE RAMP
set measured [whetau::capacitance::collect $cell [set jobs [whetau::capacitance::jobs $cell $corner $context]] [run_jobs $jobs]]

# SECOND METHOD
# the time a 10 kohm source takes to charge the pin to half the swing
set rc_template [whetau::read_file [file join $cases rc.sp]]
set second {}
set rc {}
dict for {pin levels} [whetau::cells::get $cell capacitance] {
    set map [whetau::deck::base_map $cell $corner $context]
    set side {}
    dict for {other level} $levels {
        lappend side "v[string tolower $other] [string tolower $other] 0 [expr {$level ? [dict get $map VDD] : 0}]"
    }
    dict set map PIN $pin
    dict set map NET [string tolower $pin]
    dict set map SIDE [join $side \n]
    dict set map RESISTANCE 1e4
    dict set map OUTPUT_LOAD "cload q 0 [whetau::literal [dict get $context load]]"
    lappend rc [dict create id rc/$pin deck [whetau::deck::fill $rc_template $map] figures $figures may_fail {}]
}
dict for {id result} [run_jobs $rc] {
    dict set second [lindex [split $id /] 1] [dict get $result figures]
}

# KNOWN ELEMENTS
set known {}
foreach name {plain oneway late} {
    lappend known [dict create id deck/$name deck [whetau::capacitance::fill [element_map $name] [dict get $context options]] \
        figures $figures may_fail {}]
}
lappend known [dict create id rc/plain deck [whetau::deck::fill $rc_template [element_map plain]] figures $figures may_fail {}]
set elements {}
dict for {id result} [run_jobs $known] {
    dict set elements $id [dict get $result figures]
}

test capacitance-deck-plain {a 2 fF capacitor measures 2 fF on both edges within 1%} -body {
    list [within [dict get $elements deck/plain rise_capacitance] 2e-15 0.01] \
        [within [dict get $elements deck/plain fall_capacitance] 2e-15 0.01]
} -result {within within}

test capacitance-deck-edges {charge drawn only while the pin rises lands in rise_capacitance} -body {
    list [within [dict get $elements deck/oneway rise_capacitance] 2e-15 0.01] \
        [within [dict get $elements deck/oneway fall_capacitance] 1e-15 0.01]
} -result {within within}

test capacitance-deck-window {charge that arrives after the ramp is not counted} -body {
    set ramp $whetau::capacitance::ramp
    set tau [expr {50e3 * 1e-15}]
    set expected [expr {1e-15 * (1 - $tau / $ramp * (1 - exp(-$ramp / $tau)))}]
    list [within [dict get $elements deck/late rise_capacitance] $expected 0.01] \
        [within [dict get $elements deck/late fall_capacitance] $expected 0.01]
} -result {within within}

test capacitance-second-method-plain {the RC deck measures a 2 fF capacitor within 1%} -body {
    list [within [dict get $elements rc/plain rise_capacitance] 2e-15 0.01] \
        [within [dict get $elements rc/plain fall_capacitance] 2e-15 0.01]
} -result {within within}

# both methods' figures go to the test output for doc/results.md
foreach pin {CLK D} {
    foreach name $figures {
        puts [format "capacitance %s %s: %.4f fF by charge, %.4f fF by RC half-swing, ratio %.3f" $pin $name \
            [expr {[dict get $measured $pin $name] * 1e15}] [expr {[dict get $second $pin $name] * 1e15}] \
            [expr {[dict get $measured $pin $name] / [dict get $second $pin $name]}]]
    }
}

foreach pin {CLK D} {
    foreach name $figures {
        test capacitance-second-method-$pin-$name "$pin $name by charge agrees with RC charging within 25%" -body {
            set ratio [expr {[dict get $measured $pin $name] / [dict get $second $pin $name]}]
            expr {$ratio > 0.8 && $ratio < 1.25 ? "agree" : "ratio $ratio"}
        } -result agree
    }
}

test capacitance-range {CLK and D lie between 0.5 and 5 fF on both edges} -body {
    set out {}
    foreach pin {CLK D} {
        foreach name $figures {
            set value [dict get $measured $pin $name]
            lappend out [expr {$value > 0.5e-15 && $value < 5e-15}]
        }
    }
    set out
} -result {1 1 1 1}

test capacitance-window-text {the stated window names the deck's ramp} -body {
    whetau::capacitance::window
} -result {input current integrated over the 50 ps input ramp of each edge}

# RESULTS THAT MUST FAIL
test capacitance-failed-job {a failed capacitance job fails the cell and names the job} -body {
    set jobs [whetau::capacitance::jobs $cell $corner $context]
    set results {}
    foreach job $jobs {
        dict set results [dict get $job id] {status failed message "ngspice exited with status 1" log x}
    }
    whetau::capacitance::collect $cell $jobs $results
} -returnCodes error -match glob -result {*capacitance job*failed*}

test capacitance-not-positive {a capacitance that is not positive fails} -body {
    set jobs [lrange [whetau::capacitance::jobs $cell $corner $context] 0 0]
    set id [dict get [lindex $jobs 0] id]
    whetau::capacitance::collect $cell $jobs [dict create $id {status ok figures {rise_capacitance -1e-15 fall_capacitance 1e-15}}]
} -returnCodes error -match glob -result {*rise_capacitance is -1e-15*}

test capacitance-missing-figure {a result without fall_capacitance fails and names the job} -body {
    set jobs [lrange [whetau::capacitance::jobs $cell $corner $context] 0 0]
    set id [dict get [lindex $jobs 0] id]
    whetau::capacitance::collect $cell $jobs [dict create $id {status ok figures {rise_capacitance 1e-15}}]
} -returnCodes error -match glob -result {*capacitance job 'capacitance * CLK': figure fall_capacitance missing}

test capacitance-garbled-figure {a figure that is not a number fails} -body {
    set jobs [lrange [whetau::capacitance::jobs $cell $corner $context] 0 0]
    set id [dict get [lindex $jobs 0] id]
    whetau::capacitance::collect $cell $jobs [dict create $id {status ok figures {rise_capacitance nan fall_capacitance 1e-15}}]
} -returnCodes error -match glob -result {*rise_capacitance is not a number*}

test capacitance-garbled-log {a figure printed with text after it fails the job and then the cell} -body {
    set job [lindex [whetau::capacitance::jobs $cell $corner $context] 0]
    set log "nonce = 7\nrise_capacitance = 1.67E-15\nfall_capacitance = 1.59E-15 F\n"
    set result [whetau::pool::parse $log $job 7 0]
    whetau::capacitance::collect $cell [list $job] [dict create [dict get $job id] $result]
} -returnCodes error -match glob -result {*failed*fall_capacitance has text after its value*}

cleanupTests
