namespace eval whetau::resolution {
    variable least_points 4
    variable playback_fraction 0.05
    variable playback_floor 2e-12          ;# s
    variable agreement 0.10
    variable heldout_count 4
    variable search_margin 1e3             ;# T0 searched from d_min / margin to d_max * margin
    variable search_steps 50               ;# grid points a decade
}

# POINTS
proc whetau::resolution::numbers {values what} {
    if {[catch {llength $values} count]} {
        whetau::fail "resolution: the $what are not a Tcl list: $values"
    }
    set i 0
    foreach value $values {
        if {![whetau::is_number $value]} {
            whetau::fail "resolution: $what item $i is not a number: '$value'"
        }
        incr i
    }
    return $count
}

# Offsets must be positive and rise, and times must fall as the offset grows, as they do on
# either side of balance. Equal neighbouring times fail too, because the log term cannot be
# fitted to a flat run.
proc whetau::resolution::check_points {offsets times} {
    variable least_points
    set count [whetau::resolution::numbers $offsets offsets]
    if {[whetau::resolution::numbers $times times] != $count} {
        whetau::fail "resolution: $count offsets but [llength $times] times"
    }
    if {$count < $least_points} {
        whetau::fail "resolution: a fit needs at least $least_points points, got $count"
    }
    if {[lindex $offsets 0] <= 0} {
        whetau::fail "resolution: offsets must be positive, got [lindex $offsets 0]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set d0 [lindex $offsets $i-1]
        set d1 [lindex $offsets $i]
        if {$d1 <= $d0} {
            whetau::fail "resolution: offsets must rise strictly, got $d0 then $d1"
        }
        set before [lindex $times $i-1]
        set after [lindex $times $i]
        if {$after >= $before} {
            whetau::fail "resolution: times must fall as the offset grows, got $before at $d0 then $after at $d1"
        }
    }
}

proc whetau::resolution::check_fit {fit} {
    if {[catch {dict size $fit}]} {
        whetau::fail "resolution: the fit is not a dict: $fit"
    }
    foreach key {t_n tau T0 range} {
        if {![dict exists $fit $key]} {
            whetau::fail "resolution: the fit has no $key: $fit"
        }
    }
    foreach key {t_n tau T0} {
        if {![whetau::is_number [dict get $fit $key]]} {
            whetau::fail "resolution: the fit's $key is not a number: [dict get $fit $key]"
        }
    }
    set range [dict get $fit range]
    if {[catch {llength $range} count] || $count != 2 || ![whetau::is_number [lindex $range 0]]
        || ![whetau::is_number [lindex $range 1]] || [lindex $range 0] > [lindex $range 1]} {
        whetau::fail "resolution: the fit's range is not {DMIN DMAX}: $range"
    }
}

# LINEAR PART
# For a fixed T0 the model t_n + tau x, with x = ln(1 + T0 / d), is a straight line in x, solved
# by least squares about the means. Returns {t_n tau squares}.
proc whetau::resolution::line {offsets times T0} {
    set xs [lmap d $offsets {expr {log(1.0 + $T0 / $d)}}]
    set count [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set ymean [expr {[tcl::mathop::+ {*}$times] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $times {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx <= 0} {
        return [list $ymean 0.0 Inf]
    }
    set tau [expr {$sxy / $sxx}]
    set t_n [expr {$ymean - $tau * $xmean}]
    set squares 0.0
    foreach x $xs y $times {
        set squares [expr {$squares + ($y - $t_n - $tau * $x) ** 2}]
    }
    return [list $t_n $tau $squares]
}

proc whetau::resolution::squares {offsets times logT0} {
    return [lindex [whetau::resolution::line $offsets $times [expr {exp($logT0)}]] 2]
}

# FIT
# t(d) = t_n + tau ln(1 + T0 / d), all three free. T0 is found on a log grid and refined by golden
# section between the grid neighbours of the best point. A best point at either end of the grid
# means the offsets do not reach the knee, so t_n and T0 are not fixed and the fit fails.
proc whetau::resolution::fit {offsets times} {
    variable search_margin
    variable search_steps
    whetau::resolution::check_points $offsets $times

    # grid
    set low [expr {log([lindex $offsets 0] / $search_margin)}]
    set high [expr {log([lindex $offsets end] * $search_margin)}]
    set count [expr {int(ceil(($high - $low) / log(10) * $search_steps)) + 1}]
    set step [expr {($high - $low) / ($count - 1)}]
    set best 0
    set least Inf
    for {set i 0} {$i < $count} {incr i} {
        set squares [whetau::resolution::squares $offsets $times [expr {$low + $i * $step}]]
        if {$squares < $least} {
            set least $squares
            set best $i
        }
    }
    if {$best == 0 || $best == $count - 1} {
        set edge [expr {$best == 0 ? "smallest" : "largest"}]
        whetau::fail [format "resolution: T0 runs to the %s value searched (%.3e s), so the offsets %.3e to %.3e s do not fix the knee" \
            $edge [expr {exp($low + $best * $step)}] [lindex $offsets 0] [lindex $offsets end]]
    }

    # golden section
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$low + ($best - 1) * $step}]
    set b [expr {$low + ($best + 1) * $step}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set e [expr {$a + $ratio * ($b - $a)}]
    set fc [whetau::resolution::squares $offsets $times $c]
    set fe [whetau::resolution::squares $offsets $times $e]
    while {$b - $a > 1e-12} {
        if {$fc <= $fe} {
            set b $e
            set e $c
            set fe $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [whetau::resolution::squares $offsets $times $c]
        } else {
            set a $c
            set c $e
            set fc $fe
            set e [expr {$a + $ratio * ($b - $a)}]
            set fe [whetau::resolution::squares $offsets $times $e]
        }
    }
    set T0 [expr {exp(($a + $b) / 2.0)}]

    lassign [whetau::resolution::line $offsets $times $T0] t_n tau squares
    if {!($tau > 0) || !($T0 > 0)} {
        whetau::fail [format "resolution: the fit's tau (%.3e s) and T0 (%.3e s) must be positive" $tau $T0]
    }
    set residual [expr {sqrt($squares / [llength $offsets])}]
    return [dict create t_n $t_n tau $tau T0 $T0 range [list [lindex $offsets 0] [lindex $offsets end]] residual $residual]
}

proc whetau::resolution::predict {fit d} {
    whetau::resolution::check_fit $fit
    if {![whetau::is_number $d] || $d <= 0} {
        whetau::fail "resolution: an offset must be a positive number, got '$d'"
    }
    return [expr {[dict get $fit t_n] + [dict get $fit tau] * log(1.0 + [dict get $fit T0] / $d)}]
}

# GATES
# Each point is held to max(5% of its time, 2 ps), and the worst point is the one that uses most
# of its own bound. error is simulated less predicted, and fraction is |error| / time.
proc whetau::resolution::playback {fit offsets times} {
    variable playback_fraction
    variable playback_floor
    whetau::resolution::check_fit $fit
    set count [whetau::resolution::numbers $offsets "playback offsets"]
    if {[whetau::resolution::numbers $times "playback times"] != $count} {
        whetau::fail "resolution: $count playback offsets but [llength $times] times"
    }
    if {$count == 0} {
        whetau::fail "resolution: playback has no points"
    }
    lassign [dict get $fit range] low high
    set worst {}
    set most -1.0
    foreach d $offsets t $times {
        if {$d < $low || $d > $high} {
            whetau::fail [format "resolution: playback offset %.6e s lies outside the claimed range %.6e to %.6e s" $d $low $high]
        }
        if {$t <= 0} {
            whetau::fail [format "resolution: playback time at %.6e s is not positive: %s" $d $t]
        }
        set error [expr {$t - [whetau::resolution::predict $fit $d]}]
        set bound [expr {max($playback_fraction * $t, $playback_floor)}]
        set used [expr {abs($error) / $bound}]
        if {$used > $most} {
            set most $used
            set worst [dict create worst $error at $d fraction [expr {abs($error) / $t}] bound $bound]
        }
    }
    dict set worst pass [expr {$most <= 1.0}]
    return $worst
}

proc whetau::resolution::agree {tau_fit tau_efold} {
    variable agreement
    foreach {name value} [list tau_fit $tau_fit tau_efold $tau_efold] {
        if {![whetau::is_number $value] || $value <= 0} {
            whetau::fail "resolution: $name must be a positive number, got '$value'"
        }
    }
    return [dict create ratio [expr {double($tau_fit) / $tau_efold}] \
        pass [expr {abs($tau_fit - $tau_efold) <= $agreement * $tau_efold}]]
}

# OFFSETS
# Values are rounded to 15 digits, so a decade point is written as 1e-14 rather than
# 9.999999999999999e-15. The ends are exact.
proc whetau::resolution::offsets {low high count} {
    if {![whetau::is_number $low] || ![whetau::is_number $high] || $low <= 0 || $high <= $low} {
        whetau::fail "resolution: offsets need 0 < LOW < HIGH, got '$low' and '$high'"
    }
    if {![string is integer -strict $count] || $count < 2} {
        whetau::fail "resolution: the offset count must be a whole number of at least 2, got '$count'"
    }
    set step [expr {(log10($high) - log10($low)) / ($count - 1)}]
    set out [list [expr {double($low)}]]
    for {set i 1} {$i < $count - 1} {incr i} {
        lappend out [expr {double([format %.15g [expr {10.0 ** (log10($low) + $i * $step)}]])}]
    }
    lappend out [expr {double($high)}]
    return $out
}

# The playback offsets of one side: the knee d = T0 where it lies inside the claimed range, and
# geometric midpoints between fit points spread over the range to make up the count. The midpoint
# of the interval that holds the knee is left out, so no two playback points crowd the knee.
proc whetau::resolution::heldout {fit offsets {count ""}} {
    variable heldout_count
    if {$count eq ""} {
        set count $heldout_count
    }
    whetau::resolution::check_fit $fit
    set total [whetau::resolution::numbers $offsets offsets]
    if {![string is integer -strict $count] || $count < 1} {
        whetau::fail "resolution: the playback count must be a whole number of at least 1, got '$count'"
    }
    set T0 [dict get $fit T0]
    lassign [dict get $fit range] low high

    # midpoints
    set midpoints {}
    set knee {}
    for {set i 1} {$i < $total} {incr i} {
        set d0 [lindex $offsets $i-1]
        set d1 [lindex $offsets $i]
        if {$d0 <= 0 || $d1 <= $d0} {
            whetau::fail "resolution: offsets must be positive and rise strictly, got $d0 then $d1"
        }
        if {$d0 < $low || $d1 > $high} {
            continue
        }
        if {$T0 > $d0 && $T0 < $d1} {
            set knee $T0
            continue
        }
        lappend midpoints [expr {sqrt($d0 * $d1)}]
    }

    # spread
    set wanted [expr {$count - [llength $knee]}]
    set available [llength $midpoints]
    if {$available < $wanted} {
        whetau::fail "resolution: $count playback offsets need $wanted midpoints between fit points inside the range, there are $available"
    }
    set out $knee
    for {set k 0} {$k < $wanted} {incr k} {
        set index [expr {$wanted == 1 ? 0 : int(round(double($k) * ($available - 1) / ($wanted - 1)))}]
        lappend out [lindex $midpoints $index]
    }
    return [lsort -real $out]
}

# The log slope -dt / d(ln d) of the fitted curve, tau T0 / (T0 + d): tau well inside the knee.
proc whetau::resolution::slope {fit d} {
    whetau::resolution::check_fit $fit
    if {![whetau::is_number $d] || $d <= 0} {
        whetau::fail "resolution: an offset must be a positive number, got '$d'"
    }
    set T0 [dict get $fit T0]
    return [expr {[dict get $fit tau] * $T0 / ($T0 + $d)}]
}
