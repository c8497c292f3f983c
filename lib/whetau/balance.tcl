namespace eval whetau::balance {
    variable tmax 2e-12         ;# from the convergence run in doc/convergence.md
    variable settle 2e-9        ;# capture edge to run end, long after a run 1e-19 s from balance resolves
    variable resolution 1e-16   ;# bracket width at which the search stops
    variable spread 1e-15       ;# e-fold pair either side of the balance
    variable rail 0.1
    variable low 0.01           ;# half differential at t1, in volts
    variable high 0.02718       ;# at t2, one e-fold above low
    variable step_limit 0.01    ;# tau_efold shift allowed against a quarter of the step, as a share
    variable may_fail {m_t1 m_t2}
    variable figures {balance pass_end fail_end tau_efold t1 t2 steps bracket_ok store_ok resolved closed pair_ok efold}
}

# LOOP NETS
# The two nets of a loop of the cell table, each checked against the cell's subcircuit in the
# netlist, because ngspice would only report a missing vector once the first run is over.
proc whetau::balance::loop_nets {cell loop netlist} {
    set cell [whetau::cells::full $cell]
    if {![dict exists [whetau::cells::get $cell] loops]} {
        whetau::fail "cell table: $cell has no loops entry"
    }
    set loops [whetau::cells::get $cell loops]
    if {![dict exists $loops $loop]} {
        whetau::fail "cell table: $cell has no loop '$loop' (loops: [join [dict keys $loops] {, }])"
    }
    set nets [dict get $loops $loop]
    if {[llength $nets] != 2} {
        whetau::fail "cell table: loop $loop of $cell names [llength $nets] nets, not 2"
    }
    set known [whetau::balance::subckt_nets $cell $netlist]
    foreach net $nets {
        if {$net ni $known} {
            whetau::fail "loop $loop of $cell: net $net is not in the subcircuit of $netlist"
        }
    }

    # nets in the order of the cell table (clocked node first), read from the devices
    whetau::cells::check_loop_nets $cell $netlist
    return $nets
}

# nets named on the device and capacitor lines of the cell's subcircuit
proc whetau::balance::subckt_nets {cell netlist} {
    set inside 0
    set nets {}
    foreach line [split [whetau::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                lappend nets {*}[lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            return [lsort -unique $nets]
        }
        switch -glob -- $first {
            x* { lappend nets {*}[lrange $words 1 4] }
            c* - r* { lappend nets {*}[lrange $words 1 2] }
        }
    }
    whetau::fail "netlist $netlist has no complete subcircuit $cell"
}

# STIMULUS
# The capture arc is the cell's setup arc against the clock. For a data edge the early side
# captures the new value and the late side keeps the old, so the early side stores the old value
# and the late side the new, and Q moves on both. Every other input holds its level in the arc's
# first side state. A state that holds the flop in clear, or under which it does not store the
# data pin, is refused, since the data edge would then not decide what the master stores.
proc whetau::balance::stimulus {cell edge side} {
    set cell [whetau::cells::full $cell]
    if {[whetau::cells::kind $cell] ne "ff"} {
        whetau::fail "tau balance: $cell is not a flop, and only a flop's master loop has its stimulus"
    }
    switch -- $edge {
        rise { set from 0; set to 1 }
        fall { set from 1; set to 0 }
        default { whetau::fail "tau balance: data edge '$edge' is not rise or fall" }
    }
    switch -- $side {
        early { set store $from }
        late { set store $to }
        default { whetau::fail "tau balance: side '$side' is not early or late" }
    }
    set clock [whetau::cells::group_attribute $cell clocked_on]
    set entry {}
    foreach candidate [whetau::cells::get $cell constraints] {
        if {[dict get $candidate related] eq $clock && "setup_rising" in [dict get $candidate types]} {
            set entry $candidate
            break
        }
    }
    if {$entry eq ""} {
        whetau::fail "cell table: $cell has no setup_rising arc against $clock"
    }
    set pin [dict get $entry pin]
    set levels [lindex [dict get $entry sides] 0]
    whetau::cells::check_levels $cell $levels [list $pin $clock] "cell table: the $pin side state of $cell"
    foreach input [whetau::cells::inputs $cell] {
        if {$input ne $pin && $input ne $clock && ![dict exists $levels $input]} {
            whetau::fail "cell table: the $pin side state of $cell gives no level for $input"
        }
    }
    set output [whetau::cells::get $cell output]
    set function [dict get [whetau::cells::get $cell pins] $output function]
    lassign [lindex [whetau::cells::get $cell group] 1] state inverse
    set out {}
    foreach data [list $store $from $to] {
        set levels_at [dict merge $levels [list $pin $data]]
        if {[whetau::cells::forced $cell $levels_at]} {
            whetau::fail "tau balance: the side state of $cell holds it in clear or preset"
        }
        set next [whetau::cells::after $cell $levels_at 0]
        if {$next != [whetau::cells::after $cell $levels_at 1]} {
            whetau::fail "tau balance: $cell does not store $pin=$data whatever its state"
        }
        lappend out [whetau::cells::evaluate $function [list $state $next $inverse [expr {1 - $next}]]]
    }
    lassign $out qstore qold qnew
    if {$qold == $qnew} {
        whetau::fail "tau balance: $output of $cell is the same whichever value $pin gives"
    }
    return [dict create pin $pin clock $clock side $levels output $output \
        DSTORE $store DFROM $from DTO $to QSTORE $qstore QOLD $qold QNEW $qnew]
}

proc whetau::balance::sources {cell stimulus vdd} {
    set lines {}
    foreach input [whetau::cells::inputs $cell] {
        set net [string tolower $input]
        if {$input eq [dict get $stimulus clock]} {
            lappend lines "vclk $net 0 pwl(0 0 1n 0)"
        } elseif {$input eq [dict get $stimulus pin]} {
            lappend lines "vdata $net 0 pwl(0 0 1n 0)"
        } else {
            lappend lines "v$net $net 0 [expr {[dict get $stimulus side $input] * $vdd}]"
        }
    }
    return [join $lines \n]
}

# DECK
# The placeholders of a deck built on decks/tau_stimulus.inc, shared with the offsets deck so
# that both place every edge the same way.
proc whetau::balance::map {cell corner context loop edge side} {
    variable tmax
    variable settle
    variable rail
    set cell [whetau::cells::full $cell]
    lassign [whetau::balance::loop_nets $cell $loop [dict get $context netlist]] net_a net_b
    if {$loop ne "master"} {
        whetau::fail "tau balance: loop $loop of $cell has no stimulus yet, since the capture edge resolves in the master"
    }
    set stimulus [whetau::balance::stimulus $cell $edge $side]
    set map [whetau::deck::base_map $cell $corner $context]
    dict set map TMAX [whetau::deck::tmax [dict get $context options] $tmax]
    dict set map READY [whetau::literal [whetau::constraint::ready $cell]]
    dict set map SETTLE [whetau::literal [expr {[dict exists $context settle] ? [dict get $context settle] : $settle}]]
    dict set map RAIL $rail
    dict set map LOOP $loop
    dict set map LOOP_A [string tolower $net_a]
    dict set map LOOP_B [string tolower $net_b]
    dict set map EDGE $edge
    dict set map SIDE $side
    dict set map OUT [string tolower [dict get $stimulus output]]
    dict set map LOAD [whetau::literal [dict get $context load]]
    dict set map SOURCES [whetau::balance::sources $cell $stimulus [dict get $map VDD]]
    foreach name {DSTORE DFROM DTO QSTORE QOLD QNEW} {
        dict set map $name [dict get $stimulus $name]
    }
    dict set map STIMULUS [whetau::deck::fragment tau_stimulus]
    return $map
}

# -bracket {EARLY LATE} replaces the stimulus window as the starting bracket, for tests.
proc whetau::balance::deck {cell corner context loop edge side args} {
    set options [whetau::parse_options "tau balance" {-bracket {}} $args]
    set map [whetau::balance::map $cell $corner $context $loop $edge $side]
    set map [whetau::balance::search_map $map [dict get $options -bracket] "tau balance"]
    return [whetau::deck::fill [whetau::deck::template tau_balance] $map]
}

# the search's own values, shared by the master and slave decks
proc whetau::balance::search_map {map bracket who} {
    variable resolution
    variable spread
    variable low
    variable high
    dict set map RESOLUTION [whetau::literal $resolution]
    dict set map SPREAD [whetau::literal $spread]
    dict set map LOW $low
    dict set map HIGH $high
    dict set map EARLY xearly
    dict set map LATE xlate
    if {[llength $bracket]} {
        if {[llength $bracket] != 2 || ![whetau::is_number [lindex $bracket 0]] || ![whetau::is_number [lindex $bracket 1]]
                || [lindex $bracket 0] >= [lindex $bracket 1]} {
            whetau::fail "$who: -bracket must be two numbers, early before late, got '$bracket'"
        }
        dict set map EARLY [whetau::literal [lindex $bracket 0]]
        dict set map LATE [whetau::literal [lindex $bracket 1]]
    }
    return $map
}

# JOB AND RESULT
proc whetau::balance::job {cell corner context loop edge side args} {
    variable figures
    variable may_fail
    set cell [whetau::cells::full $cell]
    return [dict create id [list tau balance $cell $loop $edge $side] \
        deck [whetau::balance::deck $cell $corner $context $loop $edge $side {*}$args] \
        figures $figures may_fail $may_fail cell $cell loop $loop edge $edge side $side]
}

proc whetau::balance::result {figures {where "tau balance"}} {
    variable resolution
    foreach name {bracket_ok store_ok resolved closed pair_ok efold balance pass_end fail_end tau_efold t1 t2 steps} {
        set value [whetau::figure $figures $name $where]
        if {![whetau::is_number $value]} {
            whetau::fail "$where: figure $name is '$value', not a number"
        }
        set $name $value
    }
    if {!$bracket_ok} {
        whetau::fail "$where: the bracket does not hold (its early end must capture the new value and its late end keep the old)"
    }
    if {!$store_ok} {
        whetau::fail "$where: Q did not hold the stored value, or the loop the old one, before the data edge"
    }
    if {!$resolved} {
        whetau::fail "$where: a run left the loop or Q undecided at its end, after two doublings of the settling time"
    }
    set width [expr {$fail_end - $pass_end}]
    if {!$closed || $width <= 0 || $width >= $resolution} {
        whetau::fail "$where: the bracket did not close below [whetau::balance::seconds $resolution] (its ends are [whetau::balance::seconds $width] apart)"
    }
    if {$balance < $pass_end || $balance > $fail_end} {
        whetau::fail "$where: the balance [format %.17g $balance] lies outside its bracket"
    }
    if {!$pair_ok} {
        whetau::fail "$where: the e-fold pair [whetau::balance::seconds $whetau::balance::spread] either side of the balance does not capture early and keep late"
    }
    if {!$efold || $tau_efold <= 0 || $t2 <= $t1} {
        whetau::fail "$where: the half differential of the bracket runs did not rise through both e-fold levels"
    }
    return [dict create balance $balance pass_end $pass_end fail_end $fail_end tau_efold $tau_efold \
        t1 $t1 t2 $t2 steps [expr {int(round($steps))}]]
}

proc whetau::balance::seconds {value} {
    return [format "%.3g s" $value]
}

# STEP CHECK
# The template's step is accepted when tau_efold lies within the step limit of a run at a quarter
# of the step, as a share of the finer run's value. Returns that share.
proc whetau::balance::step_shift {coarse fine} {
    foreach run [list $coarse $fine] {
        if {![whetau::is_number $run] || $run <= 0} {
            whetau::fail "step check: tau_efold '$run' is not a positive number"
        }
    }
    return [expr {abs($coarse - $fine) / $fine}]
}

proc whetau::balance::step_ok {coarse fine} {
    variable step_limit
    return [expr {[whetau::balance::step_shift $coarse $fine] <= $step_limit}]
}
