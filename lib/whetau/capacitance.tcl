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

# Every other input is held at a fixed level, so no gate in the cell floats while the pin moves.
proc whetau::capacitance::check_levels {cell pin levels} {
    set inputs [whetau::cells::inputs $cell]
    if {$pin ni $inputs} {
        whetau::fail "cell table: $cell capacitance names $pin, which is not an input"
    }
    whetau::cells::check_levels $cell $levels [list $pin] "cell table: $cell capacitance of $pin"
    foreach other $inputs {
        if {$other ne $pin && ![dict exists $levels $other]} {
            whetau::fail "cell table: $cell capacitance of $pin gives no level for $other"
        }
    }
}

# the circuit placeholders of one pin's deck: pin, held inputs and output load
proc whetau::capacitance::circuit_map {cell corner context pin levels} {
    whetau::capacitance::check_levels $cell $pin $levels
    set output [whetau::cells::get $cell output]
    if {![dict exists [whetau::cells::get $cell pins] $output] || [whetau::cells::get $cell pins $output direction] ne "output"} {
        whetau::fail "cell table: $cell output $output is not an output pin"
    }
    set map [whetau::deck::base_map $cell $corner $context]
    set side {}
    dict for {other level} $levels {
        lappend side "v[string tolower $other] [string tolower $other] 0 [expr {$level ? [dict get $map VDD] : 0}]"
    }
    dict set map PIN $pin
    dict set map NET [string tolower $pin]
    dict set map SIDE [join $side \n]
    dict set map OUTPUT_LOAD "cload [string tolower $output] 0 [whetau::literal [dict get $context load]]"
    return $map
}

proc whetau::capacitance::deck {cell corner context pin levels} {
    set map [whetau::capacitance::circuit_map $cell $corner $context $pin $levels]
    return [whetau::capacitance::fill $map [dict get $context options]]
}

proc whetau::capacitance::jobs {cell corner context} {
    variable figures
    set jobs {}
    set table [whetau::cells::get $cell capacitance]
    if {[catch {dict size $table}]} {
        whetau::fail "cell table: $cell capacitance is not a dict of pins and levels"
    }
    dict for {pin attributes} [whetau::cells::get $cell pins] {
        if {[dict get $attributes direction] eq "input" && ![dict exists $table $pin]} {
            whetau::fail "cell table: $cell capacitance has no entry for input $pin"
        }
    }
    dict for {pin levels} $table {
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
