namespace eval whetau::mtbf {
    variable year 31557600.0        ;# s, 365.25 days
    variable row_keys {tau_efold tau_fit t_n T0 early late}
    variable side_keys {balance tau_efold tau t_n T0 range playback}
    variable edges {rise fall}
    variable following slave        ;# the loop that resolves once CLK falls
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

# The MTBF of a capturing loop at settling time S after its t_n. The master resolves while CLK is
# high. A settle past CLK falling needs the slave row of the same data edge, whose tau then takes
# the rest up to the next CLK edge. Returns {mtbf ends} or fails with the reason.
proc whetau::mtbf::at {row settle fclk fdata {slave {}}} {
    whetau::mtbf::positive mtbf f_clk $fclk
    set half [expr {0.5 / $fclk}]
    set period [expr {1.0 / $fclk}]
    set t_n [dict get $row t_n]
    set ends [expr {$t_n + $settle}]
    set where "[dict get $row cell] [dict get $row loop] [dict get $row edge]"
    if {$ends > $half && ![llength $slave]} {
        whetau::fail [format "mtbf: %s: S %.2f ps from t_n %.2f ps ends at %.2f ps, past the clock-high phase (%.2f ps), and %s" \
            $where [expr {$settle * 1e12}] [expr {$t_n * 1e12}] [expr {$ends * 1e12}] [expr {$half * 1e12}] \
            [whetau::mtbf::unmeasured [dict get $row cell]]]
    }
    if {$ends > $period} {
        whetau::fail [format "mtbf: %s: S %.2f ps from t_n %.2f ps ends at %.2f ps, past the next clock edge (%.2f ps)" \
            $where [expr {$settle * 1e12}] [expr {$t_n * 1e12}] [expr {$ends * 1e12}] [expr {$period * 1e12}]]
    }
    set high [expr {min($settle, max(0.0, $half - $t_n))}]
    set mtbf [whetau::mtbf::mtbf [dict get $row tau_fit] $high [dict get $row T0] $fclk $fdata]
    if {$settle > $high} {
        set mtbf [expr {$mtbf * exp(($settle - $high) / [dict get $slave tau_fit])}]
    }
    return [dict create mtbf $mtbf ends $ends]
}

# The settling time after t_n that gives the target MTBF, as {settle S reached 1}, or, where the
# time up to CLK falling (or the next edge, with a slave row) is not enough, {settle LIMIT
# reached 0} with the time that was available.
proc whetau::mtbf::required {row target fclk fdata {slave {}}} {
    whetau::mtbf::positive mtbf f_clk $fclk
    set half [expr {0.5 / $fclk}]
    set period [expr {1.0 / $fclk}]
    set t_n [dict get $row t_n]
    set tau [dict get $row tau_fit]
    set settle [whetau::mtbf::needed $tau $target [dict get $row T0] $fclk $fdata]
    set high [expr {max(0.0, $half - $t_n)}]
    if {$settle <= $high} {
        return [dict create settle $settle reached 1]
    }
    if {![llength $slave]} {
        return [dict create settle $high reached 0]
    }
    set settle [expr {$high + ($settle - $high) / $tau * [dict get $slave tau_fit]}]
    set limit [expr {max(0.0, $period - $t_n)}]
    if {$settle > $limit} {
        return [dict create settle $limit reached 0]
    }
    return [dict create settle $settle reached 1]
}

proc whetau::mtbf::unmeasured {cell} {
    variable following
    if {[dict exists [whetau::cells::get $cell] loops $following]} {
        return "the $following loop of $cell, which resolves after it, is not measured"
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
    set options [whetau::parse_options mtbf {-summary "" -cells "" -settle "" -fclk "" -fdata "" -years 10} $arguments]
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
    if {[catch {llength [dict get $options -cells]} count]} {
        whetau::fail "mtbf: -cells is not a Tcl list: [dict get $options -cells]"
    }
    if {$count == 0 && [dict exists $arguments -cells]} {
        whetau::fail "mtbf: -cells is empty"
    }
    dict set options -cells [lmap cell [dict get $options -cells] {whetau::cells::full $cell}]
    return $options
}

# One result a capturing row of the cells asked for: the row with mtbf, ends, settle_needed,
# reached and the slave row used, if any.
proc whetau::mtbf::evaluate {options} {
    variable following
    variable year
    set summary [whetau::mtbf::read [dict get $options -summary]]
    set rows [dict get $summary rows]
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        set cells [lsort -unique [lmap row $rows {dict get $row cell}]]
    }
    set fclk [dict get $options -fclk]
    set fdata [dict get $options -fdata]
    set target [expr {[dict get $options -years] * $year}]
    set results {}
    foreach cell $cells {
        set capturing [lmap row $rows {
            expr {[dict get $row cell] eq $cell && [dict get $row loop] ne $following ? $row : [continue]}
        }]
        if {![llength $capturing]} {
            whetau::fail "mtbf: [dict get $options -summary] has no tau row of $cell"
        }
        foreach row $capturing {
            set slave {}
            foreach other $rows {
                if {[dict get $other cell] eq $cell && [dict get $other loop] eq $following
                    && [dict get $other edge] eq [dict get $row edge]} {
                    set slave $other
                }
            }
            set result [whetau::mtbf::at $row [dict get $options -settle] $fclk $fdata $slave]
            set required [whetau::mtbf::required $row $target $fclk $fdata $slave]
            lappend results [dict merge $row $result [dict create settle_needed [dict get $required settle] \
                reached [dict get $required reached] slave $slave]]
        }
    }
    return [dict create corner [dict get $summary corner] results $results]
}

proc whetau::mtbf::command {arguments} {
    variable year
    set options [whetau::mtbf::parse $arguments]
    set evaluation [whetau::mtbf::evaluate $options]
    set years [dict get $options -years]
    set lines {}
    lappend lines [format "%s from %s: S %.2f ps after t_n, f_clk %.4g Hz, f_data %.4g Hz, target %g years" \
        [dict get $evaluation corner] [dict get $options -summary] [expr {[dict get $options -settle] * 1e12}] \
        [dict get $options -fclk] [dict get $options -fdata] $years]
    lappend lines ""
    set form "%-26s %-7s %-5s %10s %10s %10s %9s %11s %11s %10s %12s %10s"
    lappend lines [format $form cell loop edge tau_efold tau_fit t_n T_W MTBF MTBF "S ends" "S needed" "ends"]
    lappend lines [format $form "" "" "" ps ps ps ps s years ps ps ps]
    set notes {}
    foreach result [dict get $evaluation results] {
        set needed [dict get $result settle_needed]
        set t_n [dict get $result t_n]
        if {[dict get $result reached]} {
            set needed_text [format %.2f [expr {$needed * 1e12}]]
            set needed_ends [format %.2f [expr {($t_n + $needed) * 1e12}]]
        } else {
            set needed_text [format ">%.2f" [expr {$needed * 1e12}]]
            set needed_ends [format ">%.2f" [expr {($t_n + $needed) * 1e12}]]
            set limit [expr {[llength [dict get $result slave]] ? "the next clock edge" : "CLK falls"}]
            lappend notes [format "%s %s %s: %g years need more settling than the %.2f ps before %s" \
                [dict get $result cell] [dict get $result loop] [dict get $result edge] $years [expr {$needed * 1e12}] $limit]
        }
        lappend lines [format $form [dict get $result cell] [dict get $result loop] [dict get $result edge] \
            [format %.2f [expr {[dict get $result tau_efold] * 1e12}]] [format %.2f [expr {[dict get $result tau_fit] * 1e12}]] \
            [format %.2f [expr {$t_n * 1e12}]] [format %.3f [expr {[dict get $result T0] * 1e12}]] \
            [format %.3e [dict get $result mtbf]] [format %.3e [expr {[dict get $result mtbf] / $year}]] \
            [format %.2f [expr {[dict get $result ends] * 1e12}]] $needed_text $needed_ends]
        if {[llength [dict get $result slave]]} {
            lappend notes [format "%s %s %s: past CLK falling the %s loop settles with tau_fit %.2f ps" \
                [dict get $result cell] [dict get $result loop] [dict get $result edge] \
                [dict get $result slave loop] [expr {[dict get $result slave tau_fit] * 1e12}]]
        }
    }
    lappend lines ""
    lappend lines "t_n is the later side's, from the CLK edge at 50% to Q at 50%, and S is counted from it."
    lappend lines "Both \"ends\" columns are t_n + S from the same CLK edge. T_W = T0(early) + T0(late), and"
    lappend lines "MTBF = exp(S / tau_fit) / (T_W f_clk f_data). CLK is taken to be high for half the period."
    lappend lines {*}$notes
    return [join $lines \n]
}
