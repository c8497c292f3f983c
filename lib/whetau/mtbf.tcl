namespace eval whetau::mtbf {
    variable year 31557600.0        ;# s, 365.25 days
    variable row_keys {tau_efold tau_fit t_n T0 early late}
    variable side_keys {balance tau_efold tau t_n T0 range playback}
    variable edges {rise fall}
    variable capturing master       ;# the loop that resolves while CLK is high
    variable following slave        ;# the loop that resolves once CLK falls
    variable duty 0.5               ;# CLK high share of the period
    variable margin 1e-18           ;# s
    variable largest 700.0          ;# exp() of more overflows a double
    variable rounding 1e-5          ;# summary figures are written with 7 digits
}

proc whetau::mtbf::positive {who name value} {
    if {![whetau::is_number $value] || $value <= 0} {
        whetau::fail "$who: $name must be a positive number, got '$value'"
    }
}

# COMPARATOR ERROR PROBABILITY
# Comparator Metastability Analysis, section 1, equation 15: the chance that the latch starts
# within the band that does not reach level by time, with e-fold time efold = t2 - t1.
proc whetau::mtbf::error_probability {level gain quantum time efold} {
    foreach {name value} [list level $level gain $gain quantum $quantum time $time efold $efold] {
        whetau::mtbf::positive "error probability" $name $value
    }
    return [expr {2.0 * $level / ($gain * $quantum) * exp(-$time / $efold)}]
}

# equation 17: a master and a slave latch in series, each with its own time and gain
proc whetau::mtbf::error_probability_master_slave {level gain_master gain_slave quantum time_master time_slave efold} {
    foreach {name value} [list level $level gain_master $gain_master gain_slave $gain_slave quantum $quantum \
        time_master $time_master time_slave $time_slave efold $efold] {
        whetau::mtbf::positive "error probability" $name $value
    }
    return [expr {2.0 * $level / ($gain_master * $gain_slave * $quantum)
        * exp(-$time_master / $efold) * exp(-$time_slave / $efold)}]
}

# SYNCHRONISER
# Metastability lecture, slides "Entering metastability" and "Failure of synchronization"
proc whetau::mtbf::entering_rate {fdata window fclk} {
    foreach {name value} [list f_data $fdata T_W $window f_clk $fclk] {
        whetau::mtbf::positive "entering rate" $name $value
    }
    return [expr {double($fdata) * $window * $fclk}]
}

proc whetau::mtbf::mtbf {tau settle window fclk fdata} {
    whetau::mtbf::positive mtbf tau $tau
    if {![whetau::is_number $settle] || $settle < 0} {
        whetau::fail "mtbf: the settling time must be a number of at least 0, got '$settle'"
    }
    return [expr {exp($settle / $tau) / [whetau::mtbf::entering_rate $fdata $window $fclk]}]
}

# The settling time for a given MTBF, zero when fewer than one entry is expected in that time.
proc whetau::mtbf::needed {tau target window fclk fdata} {
    whetau::mtbf::positive mtbf tau $tau
    whetau::mtbf::positive mtbf MTBF $target
    return [expr {max(0.0, $tau * log($target * [whetau::mtbf::entering_rate $fdata $window $fclk]))}]
}

# LOOP FIGURES
# From the two sides of one data edge: the larger tau of each kind, the later t_n and the window
# T_W = T0(early) + T0(late). Each side's fit has its own time origin, so S is counted from the
# later t_n, and counting it from the earlier one would take time that the later side has not had.
proc whetau::mtbf::figures {early late} {
    return [dict create \
        tau_efold [expr {max([dict get $early tau_efold], [dict get $late tau_efold])}] \
        tau_fit [expr {max([dict get $early tau], [dict get $late tau])}] \
        t_n [expr {max([dict get $early t_n], [dict get $late t_n])}] \
        T0 [expr {[dict get $early T0] + [dict get $late T0]}]]
}

# CLOCK PHASES
# The time after the capturing CLK edge at which CLK falls, for a duty cycle D (the share of the
# period for which CLK is high).
proc whetau::mtbf::falls {fclk duty} {
    whetau::mtbf::positive mtbf f_clk $fclk
    if {![whetau::is_number $duty] || $duty <= 0 || $duty >= 1} {
        whetau::fail "mtbf: the duty cycle must be a number above 0 and below 1, got '$duty'"
    }
    return [expr {double($duty) / $fclk}]
}

# The master's figures were taken with CLK high well past t_n, so they do not hold once CLK has
# fallen first.
proc whetau::mtbf::before_fall {row falls duty} {
    set t_n [dict get $row t_n]
    if {$t_n >= $falls} {
        whetau::fail [format "mtbf: %s: t_n %.2f ps is not before CLK falls (%.2f ps at duty %g), and the master row holds only while CLK is high" \
            [whetau::mtbf::name $row] [expr {$t_n * 1e12}] [expr {$falls * 1e12}] $duty]
    }
}

proc whetau::mtbf::name {row} {
    return "[dict get $row cell] [dict get $row loop] [dict get $row edge]"
}

# The MTBF of a flop at settling time S after its master row's t_n, as {mtbf ends falls high low}.
# The master resolves from t_n until CLK falls and the slave row of the same data edge from then
# on, up to the next CLK edge, so the exponent is the time in each phase over the tau_fit of the
# loop resolving in it (high and low). Without a slave row a settle past CLK falling fails with
# the reason.
proc whetau::mtbf::at {row settle fclk fdata duty {slave {}}} {
    variable margin
    variable largest
    if {![whetau::is_number $settle] || $settle < 0} {
        whetau::fail "mtbf: the settling time must be a number of at least 0, got '$settle'"
    }
    set falls [whetau::mtbf::falls $fclk $duty]
    whetau::mtbf::before_fall $row $falls $duty
    set period [expr {1.0 / $fclk}]
    set t_n [dict get $row t_n]
    set ends [expr {$t_n + $settle}]
    set high_time [expr {min($settle, $falls - $t_n)}]
    set low_time [expr {$settle - $high_time}]
    # t_n + S that lands on CLK falling can round a few ulps past it, so an end within the margin
    # is taken to be at the fall.
    if {$low_time <= $margin} {
        set high_time $settle
        set low_time 0.0
    }
    if {$low_time > 0 && ![llength $slave]} {
        whetau::fail [format "mtbf: %s: S %.2f ps from t_n %.2f ps ends at %.2f ps, past CLK falling (%.2f ps at duty %g), and %s" \
            [whetau::mtbf::name $row] [expr {$settle * 1e12}] [expr {$t_n * 1e12}] [expr {$ends * 1e12}] \
            [expr {$falls * 1e12}] $duty [whetau::mtbf::unmeasured $row]]
    }
    if {$ends > $period + $margin} {
        whetau::fail [format "mtbf: %s: S %.2f ps from t_n %.2f ps ends at %.2f ps, past the next clock edge (%.2f ps)" \
            [whetau::mtbf::name $row] [expr {$settle * 1e12}] [expr {$t_n * 1e12}] [expr {$ends * 1e12}] [expr {$period * 1e12}]]
    }
    whetau::mtbf::positive mtbf tau [dict get $row tau_fit]
    set high [expr {$high_time / [dict get $row tau_fit]}]
    set low 0.0
    if {$low_time > 0} {
        whetau::mtbf::positive mtbf "slave tau" [dict get $slave tau_fit]
        set low [expr {$low_time / [dict get $slave tau_fit]}]
    }
    if {$high + $low > $largest} {
        whetau::fail [format "mtbf: %s: the exponent %.4g is past %g, where the MTBF no longer fits a double" \
            [whetau::mtbf::name $row] [expr {$high + $low}] $largest]
    }
    set rate [whetau::mtbf::entering_rate $fdata [dict get $row T0] $fclk]
    return [dict create mtbf [expr {exp($high + $low) / $rate}] ends $ends falls $falls high $high low $low]
}

# The settling time after t_n that gives the target MTBF, as {settle S reached 1 phase high|low},
# or, where the time up to CLK falling (or the next edge, with a slave row) is not enough,
# {settle LIMIT reached 0 phase ...} with the time that was available.
proc whetau::mtbf::required {row target fclk fdata duty {slave {}}} {
    set falls [whetau::mtbf::falls $fclk $duty]
    whetau::mtbf::before_fall $row $falls $duty
    set period [expr {1.0 / $fclk}]
    set t_n [dict get $row t_n]
    set tau [dict get $row tau_fit]
    set settle [whetau::mtbf::needed $tau $target [dict get $row T0] $fclk $fdata]
    set high_time [expr {$falls - $t_n}]
    if {$settle <= $high_time} {
        return [dict create settle $settle reached 1 phase high]
    }
    if {![llength $slave]} {
        return [dict create settle $high_time reached 0 phase high]
    }
    whetau::mtbf::positive mtbf "slave tau" [dict get $slave tau_fit]
    set settle [expr {$high_time + ($settle - $high_time) / $tau * [dict get $slave tau_fit]}]
    set limit [expr {$period - $t_n}]
    if {$settle > $limit} {
        return [dict create settle $limit reached 0 phase low]
    }
    return [dict create settle $settle reached 1 phase low]
}

proc whetau::mtbf::unmeasured {row} {
    variable following
    set cell [dict get $row cell]
    if {[dict exists [whetau::cells::get $cell] loops $following]} {
        return "there is no $following row of $cell [dict get $row edge], the loop that resolves after it"
    }
    return "$cell has no loop that resolves after it"
}

# READING THE SUMMARY
# Tau rows as dicts (line, cell, loop, edge, the row's figures and both sides), constraint rows
# skipped, and the corner of the conditions row. A row that does not parse, names a cell or loop
# outside the cell table, or whose figures are not those of its sides fails with its line.
proc whetau::mtbf::read {path} {
    if {![file exists $path]} {
        whetau::fail "mtbf: no summary $path: whetau tau writes it"
    }
    set corner ""
    set rows {}
    set seen {}
    set number 0
    foreach line [split [whetau::read_file $path] \n] {
        incr number
        set where "$path line $number"
        set text [string trim $line]
        if {$text eq "" || [string match #* $text]} continue
        if {[catch {lindex $text 0} kind]} {
            whetau::fail "$where is not a Tcl list: [whetau::printable $text]"
        }
        switch -- $kind {
            conditions {
                if {$corner ne ""} {
                    whetau::fail "$where: a second conditions row"
                }
                set conditions [lindex $text 1]
                if {[llength $text] != 2 || [catch {dict get $conditions corner} corner]} {
                    whetau::fail "$where: the conditions row names no corner: [whetau::printable $text]"
                }
            }
            constraint continue
            tau {
                set row [whetau::mtbf::parse_row $text $where]
                set key [list [dict get $row cell] [dict get $row loop] [dict get $row edge]]
                if {[dict exists $seen $key]} {
                    whetau::fail "$where: a second row of [join $key { }] (the first is on line [dict get $seen $key])"
                }
                dict set seen $key $number
                dict set row line $number
                lappend rows $row
            }
            default {
                whetau::fail "$where: unknown row '[whetau::printable $kind]' (known: conditions, constraint, tau)"
            }
        }
    }
    if {$corner eq ""} {
        whetau::fail "mtbf: $path has no conditions row"
    }
    if {![llength $rows]} {
        whetau::fail "mtbf: $path holds no tau row"
    }
    return [dict create corner $corner rows $rows]
}

proc whetau::mtbf::parse_row {text where} {
    variable edges
    variable row_keys
    variable side_keys
    variable rounding
    if {[llength $text] != 5} {
        whetau::fail "$where: a tau row is 'tau CELL LOOP EDGE {FIGURES}', got [llength $text] words"
    }
    lassign $text - cell loop edge values
    if {$cell ni [whetau::cells::names]} {
        whetau::fail "$where: cell '[whetau::printable $cell]' is not in the cell table"
    }
    if {![dict exists [whetau::cells::get $cell] loops]} {
        whetau::fail "$where: $cell has no loops entry in the cell table"
    }
    if {![dict exists [whetau::cells::get $cell loops] $loop]} {
        whetau::fail "$where: $cell has no loop '[whetau::printable $loop]' (it has [join [dict keys [whetau::cells::get $cell loops]] {, }])"
    }
    if {$edge ni $edges} {
        whetau::fail "$where: data edge '[whetau::printable $edge]' is not rise or fall"
    }
    set row [whetau::mtbf::keyed $values $row_keys "$where: the figures"]
    foreach key {tau_efold tau_fit t_n T0} {
        if {![whetau::is_number [dict get $row $key]] || [dict get $row $key] <= 0} {
            whetau::fail "$where: $key '[whetau::printable [dict get $row $key]]' is not a positive number"
        }
    }
    foreach side {early late} {
        set figures [whetau::mtbf::keyed [dict get $row $side] $side_keys "$where: the $side side"]
        foreach key {tau_efold tau t_n T0} {
            if {![whetau::is_number [dict get $figures $key]] || [dict get $figures $key] <= 0} {
                whetau::fail "$where: $side $key '[whetau::printable [dict get $figures $key]]' is not a positive number"
            }
        }
        if {![whetau::is_number [dict get $figures balance]]} {
            whetau::fail "$where: $side balance '[whetau::printable [dict get $figures balance]]' is not a number"
        }
        set range [dict get $figures range]
        if {[catch {lassign $range low high}] || [llength $range] != 2 || ![whetau::is_number $low]
            || ![whetau::is_number $high] || $low <= 0 || $high <= $low} {
            whetau::fail "$where: $side range '[whetau::printable $range]' is not {DMIN DMAX} with 0 < DMIN < DMAX"
        }
        set playback [dict get $figures playback]
        if {![whetau::is_number $playback] || $playback < 0} {
            whetau::fail "$where: $side playback '[whetau::printable $playback]' is not a number of at least 0"
        }
        dict set row $side $figures
    }

    # the row against its sides
    set expected [whetau::mtbf::figures [dict get $row early] [dict get $row late]]
    dict for {key value} $expected {
        if {abs([dict get $row $key] - $value) > $rounding * $value} {
            whetau::fail [format "%s: %s %s is not %s of the two sides (%.6e)" $where $key [dict get $row $key] \
                [dict get {tau_efold "the larger" tau_fit "the larger tau" t_n "the later" T0 "the sum of T0"} $key] $value]
        }
    }
    return [dict merge $row [dict create cell $cell loop $loop edge $edge]]
}

# a dict with exactly the given keys
proc whetau::mtbf::keyed {values keys what} {
    if {[catch {dict size $values}]} {
        whetau::fail "$what are not a dict: [whetau::printable $values]"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            whetau::fail "$what have no $key"
        }
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            whetau::fail "$what have '[whetau::printable $key]', which is not one of [join $keys {, }]"
        }
    }
    return $values
}

# COMMAND
proc whetau::mtbf::parse {arguments} {
    variable duty
    set options [whetau::parse_options mtbf [dict create -summary "" -cells "" -settle "" -fclk "" -fdata "" \
        -duty $duty -years 10] $arguments]
    foreach name {-summary -settle -fclk -fdata} {
        if {![dict exists $arguments $name]} {
            whetau::fail "mtbf: $name is required"
        }
    }
    set settle [dict get $options -settle]
    if {![whetau::is_number $settle] || $settle < 0} {
        whetau::fail "mtbf: -settle must be a number of at least 0 (s), got '$settle'"
    }
    foreach {name unit} {-fclk Hz -fdata Hz -years years} {
        set value [dict get $options $name]
        if {![whetau::is_number $value] || $value <= 0} {
            whetau::fail "mtbf: $name must be a positive number ($unit), got '$value'"
        }
    }
    set value [dict get $options -duty]
    if {![whetau::is_number $value] || $value <= 0 || $value >= 1} {
        whetau::fail "mtbf: -duty must be a number above 0 and below 1 (the share of the period CLK is high), got '$value'"
    }
    if {[catch {llength [dict get $options -cells]} count]} {
        whetau::fail "mtbf: -cells is not a Tcl list: [dict get $options -cells]"
    }
    if {$count == 0 && [dict exists $arguments -cells]} {
        whetau::fail "mtbf: -cells is empty"
    }
    dict set options -cells [lmap cell [dict get $options -cells] {whetau::cells::full $cell}]
    return $options
}

# One result per master row of the cells asked for (by default, every flop with a master row): the
# row with mtbf, ends, falls, high, low, settle_needed, reached, phase and the slave row used, if
# any. Rows that give no MTBF are listed under left_out with the reason.
proc whetau::mtbf::evaluate {options} {
    variable capturing
    variable following
    variable year
    set path [dict get $options -summary]
    set summary [whetau::mtbf::read $path]
    set rows [dict get $summary rows]
    set cells [dict get $options -cells]
    set left_out {}
    if {![llength $cells]} {
        set cells [lsort -unique [lmap row $rows {
            expr {[dict get $row loop] eq $capturing ? [dict get $row cell] : [continue]}
        }]]
        if {![llength $cells]} {
            whetau::fail "mtbf: $path has no $capturing row"
        }
    }
    foreach cell $cells {
        if {![dict exists [whetau::cells::get $cell] loops $capturing]} {
            whetau::fail "mtbf: $cell has no $capturing loop in the cell table, and the MTBF is figured for flops only"
        }
    }

    # rows the figures pass over
    foreach row $rows {
        set name [whetau::mtbf::name $row]
        if {[dict get $row loop] ni [list $capturing $following]} {
            if {[dict get $row cell] in $cells || ![llength [dict get $options -cells]]} {
                lappend left_out [list $name "not a loop of a flop"]
            }
        } elseif {[dict get $row cell] in $cells && [dict get $row loop] eq $following
            && ![llength [whetau::mtbf::partner $rows $row $capturing]]} {
            lappend left_out [list $name "no $capturing row of that data edge"]
        }
    }

    set fclk [dict get $options -fclk]
    set fdata [dict get $options -fdata]
    set duty [dict get $options -duty]
    set target [expr {[dict get $options -years] * $year}]
    set results {}
    foreach cell $cells {
        set masters [lmap row $rows {
            expr {[dict get $row cell] eq $cell && [dict get $row loop] eq $capturing ? $row : [continue]}
        }]
        if {![llength $masters]} {
            whetau::fail "mtbf: $path has no $capturing row of $cell"
        }
        foreach row $masters {
            set slave [whetau::mtbf::partner $rows $row $following]
            set result [whetau::mtbf::at $row [dict get $options -settle] $fclk $fdata $duty $slave]
            set required [whetau::mtbf::required $row $target $fclk $fdata $duty $slave]
            lappend results [dict merge $row $result [dict create settle_needed [dict get $required settle] \
                reached [dict get $required reached] phase [dict get $required phase] slave $slave]]
        }
    }
    return [dict create corner [dict get $summary corner] results $results left_out $left_out]
}

# the row of LOOP of the same cell and data edge, or nothing
proc whetau::mtbf::partner {rows row loop} {
    foreach other $rows {
        if {[dict get $other cell] eq [dict get $row cell] && [dict get $other loop] eq $loop
            && [dict get $other edge] eq [dict get $row edge]} {
            return $other
        }
    }
    return {}
}

proc whetau::mtbf::command {arguments} {
    variable year
    set options [whetau::mtbf::parse $arguments]
    set evaluation [whetau::mtbf::evaluate $options]
    set years [dict get $options -years]
    set falls [whetau::mtbf::falls [dict get $options -fclk] [dict get $options -duty]]
    set lines {}
    lappend lines [format "%s from %s: S %.2f ps after t_n, f_clk %.4g Hz, duty %g (CLK falls %.2f ps after the edge), f_data %.4g Hz, target %g years" \
        [dict get $evaluation corner] [dict get $options -summary] [expr {[dict get $options -settle] * 1e12}] \
        [dict get $options -fclk] [dict get $options -duty] [expr {$falls * 1e12}] [dict get $options -fdata] $years]
    lappend lines ""
    set form "%-26s %-5s %10s %10s %10s %9s %8s %8s %11s %11s %10s %12s %10s"
    lappend lines [format $form cell edge tau_master tau_slave "S from" T_W "S/tau hi" "S/tau lo" MTBF MTBF "S ends" "S needed" "ends"]
    lappend lines [format $form "" "" ps ps ps ps "" "" s years ps ps ps]
    set notes {}
    foreach result [dict get $evaluation results] {
        set needed [dict get $result settle_needed]
        set t_n [dict get $result t_n]
        set slave [dict get $result slave]
        set mark [expr {[dict get $result reached] ? "" : ">"}]
        set slave_tau -
        if {[llength $slave]} {
            set slave_tau [format %.2f [expr {[dict get $slave tau_fit] * 1e12}]]
        }
        if {![dict get $result reached]} {
            set limit [expr {[llength $slave] ? "the next clock edge" : "CLK falls"}]
            lappend notes [format "%s %s: %g years need more settling than the %.2f ps before %s" \
                [dict get $result cell] [dict get $result edge] $years [expr {$needed * 1e12}] $limit]
        }
        lappend lines [format $form [dict get $result cell] [dict get $result edge] \
            [format %.2f [expr {[dict get $result tau_fit] * 1e12}]] $slave_tau \
            [format %.2f [expr {$t_n * 1e12}]] [format %.3f [expr {[dict get $result T0] * 1e12}]] \
            [format %.3f [dict get $result high]] [format %.3f [dict get $result low]] \
            [format %.3e [dict get $result mtbf]] [format %.3e [expr {[dict get $result mtbf] / $year}]] \
            [format %.2f [expr {[dict get $result ends] * 1e12}]] \
            [format %s%.2f $mark [expr {$needed * 1e12}]] [format %s%.2f $mark [expr {($t_n + $needed) * 1e12}]]]
    }
    foreach entry [dict get $evaluation left_out] {
        lassign $entry name reason
        lappend notes "$name is left out: $reason"
    }
    lappend lines ""
    lappend lines "S is counted from t_n of the master row's later side (CLK 50% to Q 50%). Both \"ends\" columns are"
    lappend lines "t_n + S from the same CLK edge. The master resolves until CLK falls and the slave after it, so"
    lappend lines "MTBF = exp(S_high / tau_master + S_low / tau_slave) / (T_W f_clk f_data), T_W = T0(early) + T0(late)."
    lappend lines {*}$notes
    return [join $lines \n]
}
