namespace eval whetau::capacitance {
    variable tmax 1e-12
    variable ramp 5e-11         ;# full swing, 30 ps between the 20% and 80% thresholds
    variable settle 6e-10       ;# from the end of the rising ramp to the falling one
    variable figures {rise_capacitance fall_capacitance}
}

proc whetau::capacitance::window {} {
    variable ramp
    return "input current integrated over the [format %g [expr {$ramp * 1e12}]] ps input ramp of each edge"
}

# template filled from a map that already holds the circuit's placeholders
proc whetau::capacitance::fill {map options} {
    variable tmax
    variable ramp
    variable settle
    dict set map TMAX [whetau::deck::tmax $options $tmax]
    dict set map RAMP [whetau::literal $ramp]
    dict set map SETTLE [whetau::literal $settle]
    return [whetau::deck::fill [whetau::deck::template capacitance] $map]
}

proc whetau::capacitance::deck {cell corner context pin levels} {
    set map [whetau::deck::base_map $cell $corner $context]
    set side {}
    dict for {other level} $levels {
        lappend side "v[string tolower $other] [string tolower $other] 0 [expr {$level ? [dict get $map VDD] : 0}]"
    }
    set output [string tolower [whetau::cells::get $cell output]]
    dict set map PIN $pin
    dict set map NET [string tolower $pin]
    dict set map SIDE [join $side \n]
    dict set map OUTPUT_LOAD "cload $output 0 [whetau::literal [dict get $context load]]"
    return [whetau::capacitance::fill $map [dict get $context options]]
}

proc whetau::capacitance::jobs {cell corner context} {
    variable figures
    set jobs {}
    dict for {pin levels} [whetau::cells::get $cell capacitance] {
        lappend jobs [dict create id [list capacitance $cell $pin] \
            deck [whetau::capacitance::deck $cell $corner $context $pin $levels] \
            figures $figures may_fail {} pin $pin]
    }
    return $jobs
}

proc whetau::capacitance::collect {cell jobs results} {
    variable figures
    set out {}
    foreach job $jobs {
        set id [dict get $job id]
        set values [whetau::pool::figures_of $results $job "$cell capacitance"]
        set where "$cell capacitance job '$id'"
        foreach name $figures {
            set value [whetau::figure $values $name $where]
            if {![whetau::is_number $value]} {
                whetau::fail "$where: $name is not a number: '$value'"
            }
            if {$value <= 0} {
                whetau::fail "$where: $name is $value F"
            }
        }
        dict set out [dict get $job pin] $values
    }
    return $out
}
