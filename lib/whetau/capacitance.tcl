namespace eval whetau::capacitance {
    variable tmax 1e-12
    variable ramp 5e-11
    variable settle 6e-10
}

proc whetau::capacitance::deck {cell corner context pin levels} {
    variable tmax
    variable ramp
    variable settle
    set map [whetau::deck::base_map $cell $corner $context]
    set nets [dict create $pin [string tolower $pin]]
    set side {}
    dict for {other level} $levels {
        lappend side "v[string tolower $other] [string tolower $other] 0 [expr {$level ? [dict get $map VDD] : 0}]"
    }
    set output [string tolower [whetau::cells::get $cell output]]
    dict set map PIN $pin
    dict set map NET [string tolower $pin]
    dict set map SIDE [join $side \n]
    dict set map OUTPUT_LOAD "cload $output 0 [whetau::literal [dict get $context load]]"
    set options [dict get $context options]
    dict set map TMAX [whetau::literal [expr {[dict exists $options tmax] ? [dict get $options tmax] : $tmax}]]
    dict set map RAMP [whetau::literal $ramp]
    dict set map SETTLE [whetau::literal $settle]
    return [whetau::deck::fill [whetau::deck::template capacitance] $map]
}

proc whetau::capacitance::jobs {cell corner context} {
    set jobs {}
    dict for {pin levels} [whetau::cells::get $cell capacitance] {
        lappend jobs [dict create id [list capacitance $cell $pin] \
            deck [whetau::capacitance::deck $cell $corner $context $pin $levels] \
            figures {rise_capacitance fall_capacitance} may_fail {} pin $pin]
    }
    return $jobs
}

proc whetau::capacitance::collect {cell jobs results} {
    set out {}
    foreach job $jobs {
        set id [dict get $job id]
        set figures [whetau::pool::figures_of $results $job "$cell capacitance"]
        foreach name {rise_capacitance fall_capacitance} {
            if {[dict get $figures $name] <= 0} {
                whetau::fail "$cell capacitance job '$id': $name is [dict get $figures $name] F"
            }
        }
        dict set out [dict get $job pin] $figures
    }
    return $out
}
