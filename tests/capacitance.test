source [file join [file dirname [info script]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80
set context [whetau::characterise::default_context $cell $corner]

proc run_jobs {jobs} {
    set results [whetau::pool::run $jobs -jobs 4 -cache 1 -label capacitance]
    dict for {id result} $results {
        if {[dict get $result status] ne "ok"} {
            error "$id failed: [dict get $result message]"
        }
    }
    return $results
}

# charge over swing, as written
set measured [whetau::capacitance::collect $cell [set jobs [whetau::capacitance::jobs $cell $corner $context]] [run_jobs $jobs]]

# second method: the time a 10 kohm source takes to charge the pin to half the swing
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
    set deck [whetau::deck::fill [whetau::read_file [file join [file dirname [info script]] cases capacitance rc.sp]] $map]
    lappend rc [dict create id rc/$pin deck $deck figures {rise_capacitance fall_capacitance} may_fail {}]
}
dict for {id result} [run_jobs $rc] {
    dict set second [lindex [split $id /] 1] [dict get $result figures]
}

foreach pin {CLK D} {
    foreach name {rise_capacitance fall_capacitance} {
        test capacitance-second-method-$pin-$name "$pin $name by charge agrees with RC charging within 25%" -body {
            set ratio [expr {[dict get $measured $pin $name] / [dict get $second $pin $name]}]
            expr {$ratio > 0.8 && $ratio < 1.25 ? "agree" : "ratio $ratio"}
        } -result agree
    }
}

test capacitance-range {CLK and D lie between 0.5 and 5 fF} -body {
    set out {}
    foreach pin {CLK D} {
        lappend out [expr {[dict get $measured $pin rise_capacitance] > 0.5e-15 && [dict get $measured $pin rise_capacitance] < 5e-15}]
    }
    set out
} -result {1 1}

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

cleanupTests
