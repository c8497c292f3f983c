source [file join [file dirname [info script]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2
set corner tt_025C_1v80
set context [whetau::characterise::default_context $cell $corner]
set cells {}
foreach name {dfxtp_2 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_2} {
    set full [whetau::cells::full $name]
    dict set cells $full [expr {$full eq $cell ? $context : [whetau::characterise::default_context $full $corner]}]
}
set cases [file join $::whetau_root tests cases capacitance]
set figures {rise_capacitance fall_capacitance}

proc run_jobs {jobs} {
    set results [whetau::pool::run $jobs -jobs 2 -cache 1 -label capacitance]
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
set jobs {}
dict for {name cellContext} $cells {
    dict set jobs $name [whetau::capacitance::jobs $name $corner $cellContext]
}
set results [run_jobs [concat {*}[dict values $jobs]]]
set measured {}
dict for {name list} $jobs {
    dict set measured $name [whetau::capacitance::collect $name $list $results]
}

# SECOND METHOD
# the time a 10 kohm source takes to charge the pin to half the swing
set rc_template [whetau::read_file [file join $cases rc.sp]]
set rc {}
dict for {name cellContext} $cells {
    dict for {pin levels} [whetau::cells::get $name capacitance] {
        set map [whetau::capacitance::circuit_map $name $corner $cellContext $pin $levels]
        dict set map RESISTANCE 1e4
        lappend rc [dict create id [list rc $name $pin] deck [whetau::deck::fill $rc_template $map] figures $figures may_fail {}]
    }
}
set second {}
dict for {id result} [run_jobs $rc] {
    dict set second [lindex $id 1] [lindex $id 2] [dict get $result figures]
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
dict for {name pins} $measured {
    dict for {pin values} $pins {
        foreach edge $figures {
            puts [format "capacitance %s %s %s: %.4f fF by charge, %.4f fF by RC half-swing, ratio %.3f" \
                [string map {sky130_fd_sc_hd__ ""} $name] $pin $edge [expr {[dict get $values $edge] * 1e15}] \
                [expr {[dict get $second $name $pin $edge] * 1e15}] [expr {[dict get $values $edge] / [dict get $second $name $pin $edge]}]]
        }
    }
}

dict for {name pins} $measured {
    set short [string map {sky130_fd_sc_hd__ ""} $name]
    dict for {pin values} $pins {
        foreach edge $figures {
            test capacitance-second-method-$short-$pin-$edge "$short $pin $edge by charge agrees with RC charging within 25%" -body {
                set ratio [expr {[dict get $measured $name $pin $edge] / [dict get $second $name $pin $edge]}]
                expr {$ratio > 0.8 && $ratio < 1.25 ? "agree" : "ratio $ratio"}
            } -result agree
        }
    }
}

test capacitance-range {every input of the six cells lies between 0.5 and 5 fF on both edges} -body {
    set out {}
    dict for {name pins} $measured {
        dict for {pin values} $pins {
            foreach edge $figures {
                set value [dict get $values $edge]
                if {!($value > 0.5e-15 && $value < 5e-15)} {
                    lappend out "$name $pin $edge $value"
                }
            }
        }
    }
    set out
} -result {}

test capacitance-every-input {every input pin of the six cells is measured} -body {
    set out {}
    dict for {name pins} $measured {
        dict for {pin attributes} [whetau::cells::get $name pins] {
            if {([dict get $attributes direction] eq "input") != [dict exists $pins $pin]} {
                lappend out "$name $pin"
            }
        }
    }
    set out
} -result {}

# DECK TEXT
proc deck_of {name pin} {
    set name [whetau::cells::full $name]
    whetau::capacitance::deck $name $::corner [dict get $::cells $name] $pin [whetau::cells::get $name capacitance $pin]
}

test capacitance-deck-output {the clock gate's deck loads GCLK} -body {
    regexp -line -inline {^cload .*$} [deck_of dlclkp_2 GATE]
} -result [list "cload gclk 0 [whetau::literal [dict get $cells sky130_fd_sc_hd__dlclkp_2 load]]"]

test capacitance-deck-side {RESET_B is measured with CLK and D held low} -body {
    lsort [regexp -all -line -inline {^v(?:clk|d|reset_b) .*$} [deck_of dfrtp_4 RESET_B]]
} -result {{vclk clk 0 0} {vd d 0 0}}

test capacitance-deck-side-high {D of dfrtp_4 is measured with RESET_B held at the supply} -body {
    regexp -line -inline {^vreset_b .*$} [deck_of dfrtp_4 D]
} -result {{vreset_b reset_b 0 1.8}}

# CELL TABLE THAT MUST FAIL
proc variant {key value} {
    set body [whetau::cells::get $::cell]
    dict set body $key $value
    whetau::cells::define variant_cell $body
    return variant_cell
}

test capacitance-not-input {a measured pin that is not an input fails} -body {
    whetau::capacitance::jobs [variant capacitance {CLK {D 0} D {CLK 0} Q {CLK 0 D 0}}] $corner $context
} -returnCodes error -match glob -result {*capacitance names Q, which is not an input}

test capacitance-level-garbled {a level that is not 0 or 1 fails} -body {
    whetau::capacitance::jobs [variant capacitance {CLK {D 2} D {CLK 0}}] $corner $context
} -returnCodes error -match glob -result {*capacitance of CLK: D has level '2', not 0 or 1}

test capacitance-level-self {a level on the measured pin itself fails} -body {
    whetau::capacitance::jobs [variant capacitance {CLK {D 0 CLK 1} D {CLK 0}}] $corner $context
} -returnCodes error -match glob -result {*capacitance of CLK: CLK is not another input of the cell}

test capacitance-level-missing {an input left without a level fails} -body {
    whetau::capacitance::jobs [variant capacitance {CLK {} D {CLK 0}}] $corner $context
} -returnCodes error -match glob -result {*capacitance of CLK gives no level for D}

test capacitance-levels-odd {levels that are not pairs fail} -body {
    whetau::capacitance::jobs [variant capacitance {CLK {D} D {CLK 0}}] $corner $context
} -returnCodes error -match glob -result {*capacitance of CLK: 'D' is not a list of pins and levels}

test capacitance-input-missing {an input with no capacitance entry fails} -body {
    whetau::capacitance::jobs [variant capacitance {CLK {D 0}}] $corner $context
} -returnCodes error -match glob -result {*capacitance has no entry for input D}

test capacitance-output-not-output {an output that names an input fails} -body {
    whetau::capacitance::jobs [variant output CLK] $corner $context
} -returnCodes error -match glob -result {*output CLK is not an output pin}

dict unset whetau::cells::table variant_cell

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
