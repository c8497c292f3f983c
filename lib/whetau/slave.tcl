namespace eval whetau::slave {
    variable width 2.5e-10      ;# capture pulse, CLK 50% to 50%, from the probe in doc/convergence.md
    variable may_fail {m_t1 m_t2 m_master m_slave}
    variable figures {balance pass_end fail_end tau_efold t1 t2 master_fall slave_fall steps
        bracket_ok store_ok resolved closed pair_ok efold}
}

# DECK
# The slave deck places the capture edge and data edge as the master deck does and ends the
# capture pulse early, so it shares the master's stimulus levels, sources and settings. The
# stimulus sets its own pulse width, so the map also fills a deck written for the master's.
proc whetau::slave::map {cell corner context loop edge side} {
    variable width
    set cell [whetau::cells::full $cell]
    if {$loop ne "slave"} {
        whetau::fail "tau slave: loop $loop of $cell is not a slave loop"
    }
    set netlist [dict get $context netlist]
    lassign [whetau::balance::loop_nets $cell slave $netlist] net_a net_b
    lassign [whetau::balance::loop_nets $cell master $netlist] master_a master_b
    set stimulus [whetau::balance::stimulus $cell $edge $side]
    set map [whetau::deck::base_map $cell $corner $context]
    set settle [expr {[dict exists $context settle] ? [dict get $context settle] : $whetau::balance::settle}]
    set pulse [expr {[dict exists $context width] ? [dict get $context width] : $width}]
    if {![whetau::is_number $pulse] || $pulse <= 0} {
        whetau::fail "tau slave: capture pulse '$pulse' is not a positive number"
    }
    dict set map TMAX [whetau::deck::tmax [dict get $context options] $whetau::balance::tmax]
    dict set map READY [whetau::literal [whetau::constraint::ready $cell]]
    dict set map SETTLE [whetau::literal $settle]
    dict set map WIDTH_PS [format %g [expr {$pulse * 1e12}]]
    dict set map RAIL $whetau::balance::rail
    dict set map LOOP slave
    dict set map LOOP_A [string tolower $net_a]
    dict set map LOOP_B [string tolower $net_b]
    dict set map MASTER_A [string tolower $master_a]
    dict set map MASTER_B [string tolower $master_b]
    dict set map EDGE $edge
    dict set map SIDE $side
    dict set map OUT [string tolower [dict get $stimulus output]]
    dict set map LOAD [whetau::literal [dict get $context load]]
    dict set map SOURCES [whetau::balance::sources $cell $stimulus [dict get $map VDD]]
    foreach name {DSTORE DFROM DTO QSTORE QOLD QNEW} {
        dict set map $name [dict get $stimulus $name]
    }
    dict set map STIMULUS "    let width = [whetau::literal $pulse]\n[whetau::deck::fragment tau_slave_stimulus]"
    return $map
}

# -bracket {EARLY LATE} replaces the stimulus window as the starting bracket, for tests.
proc whetau::slave::deck {cell corner context loop edge side args} {
    set options [whetau::parse_options "tau slave" {-bracket {}} $args]
    set map [whetau::slave::map $cell $corner $context $loop $edge $side]
    set map [whetau::balance::search_map $map [dict get $options -bracket] "tau slave"]
    return [whetau::deck::fill [whetau::deck::template tau_slave] $map]
}

# JOB AND RESULT
proc whetau::slave::job {cell corner context loop edge side args} {
    variable figures
    variable may_fail
    set cell [whetau::cells::full $cell]
    return [dict create id [list tau balance $cell $loop $edge $side] \
        deck [whetau::slave::deck $cell $corner $context $loop $edge $side {*}$args] \
        figures $figures may_fail $may_fail cell $cell loop $loop edge $edge side $side]
}

# The bracket, pair and e-fold checks are the master's. The master differential at CLK fall is
# kept with the figures, since it shows whether the slave took over an undecided value.
proc whetau::slave::result {figures {where "tau slave"}} {
    foreach name {master_fall slave_fall} {
        set $name [whetau::figure $figures $name $where]
        if {![whetau::is_number [set $name]]} {
            whetau::fail "$where: figure $name is '[set $name]', not a number"
        }
    }
    set result [whetau::balance::result $figures $where]
    return [dict merge $result [dict create master_fall $master_fall slave_fall $slave_fall]]
}
