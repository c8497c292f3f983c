source [file join [file dirname [info script]] common.tcl]

# The search fragments of the constraint template run here on an analytic clock-to-Q curve in
# place of the transient, so every boundary is known exactly.
set testbench [file join [file dirname [info script]] cases constraint search.sp]
set tol $whetau::constraint::tolerance
set push $whetau::constraint::pushout
set low -4e-10
set high 4e-10
set boundary 3.73e-11

# loose-end clock-to-Q and pushout root of each curve, as the testbench defines them
proc pushout_root {curve xb xhi} {
    set t0 3e-10
    if {$curve == 1} {
        set tau 4.5e-11
        set c0 2e-11
        set reference [expr {$t0 + $tau * log(1 + $c0 / ($xhi - $xb))}]
        return [expr {$xb + $c0 / (exp(($::push * $reference - $t0) / $tau) - 1)}]
    }
    if {$curve == 5} {
        return [expr {$xb + 6e-11}]
    }
    return [expr {$xb + 6e-11 * sqrt((1.2 - $::push) / 0.2)}]
}

proc search {curve args} {
    set values [dict create CURVE $curve BOUNDARY $::boundary LOW $::low HIGH $::high HAS_UP 0 UP 0 STEP_LIMIT 0 CHANGE 1 \
        HAS_PARTNER 0 PARTNER 0 PARTNER_OFFSET 0 PARTNER_MARGIN 0 PUSHOUT_ONLY 0]
    foreach {name value} $args {
        dict set values $name $value
    }
    set pushout_only [dict get $values PUSHOUT_ONLY]
    dict unset values PUSHOUT_ONLY
    if {![dict exists $values UP_PF]} {
        dict set values UP_PF [expr {[dict get $values UP] - ([pushout_root $curve [dict get $values BOUNDARY] $::high] - [dict get $values BOUNDARY])}]
    }
    set map [dict merge [whetau::constraint::fragments] [whetau::constraint::search_map]]
    dict for {name value} $values {
        dict set map $name [whetau::literal $value]
    }
    dict set map CURVE $curve
    dict set map STEP_LIMIT [dict get $values STEP_LIMIT]
    foreach name {HAS_UP CHANGE HAS_PARTNER} {
        dict set map $name [dict get $values $name]
    }
    set deck [whetau::deck::fill [whetau::read_file $::testbench] $map]
    if {$pushout_only} {
        set deck [whetau::constraint::pushout_only $deck]
    }
    set names {pushout_pass pushout_fail passfail_pass passfail_fail tcqref steps maxsteps fallbacks bracket converged}
    set results [whetau::pool::run [list [dict create id search deck $deck figures $names may_fail {}]] \
        -jobs 1 -cache 0 -label search]
    set result [dict get $results search]
    if {[dict get $result status] ne "ok"} {
        error "testbench failed: [dict get $result message]"
    }
    return [dict get $result figures]
}

# closed within the tolerance, passing end on the passing side of the known boundary
proc lands {figures which root} {
    set pass [dict get $figures ${which}_pass]
    set fail [dict get $figures ${which}_fail]
    expr {$pass >= $root && $fail < $root && $pass - $root <= $::tol}
}

proc summary {figures curve} {
    set root [pushout_root $curve $::boundary $::high]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] \
        [lands $figures pushout $root] [lands $figures passfail $::boundary] \
        [expr {[dict get $figures steps] <= [dict get $figures maxsteps]}] [expr {int([dict get $figures fallbacks])}]
}

# COLD SEARCHES
test search-convex {on the convex curve both boundaries close within 0.5 ps inside the step count} -body {
    summary [search 1] 1
} -result {1 1 1 1 1 0}

test search-concave {on the concave curve both boundaries close within 0.5 ps inside the step count} -body {
    summary [search 2] 2
} -result {1 1 1 1 1 0}

# PUSHOUT ONLY
# A direct search of the off-grid check stops once the pushout boundary closes: the same pushout
# ends as the full search, converged, and fewer runs, on both curves. The testbench takes the
# same two edited lines as the constraint template.
foreach curve {1 2} {
    test search-pushout-only-$curve "curve $curve: the pushout-only search closes on the same pushout ends in fewer runs" -body {
        set full [search $curve]
        set short [search $curve PUSHOUT_ONLY 1]
        list [expr {[dict get $short pushout_pass] == [dict get $full pushout_pass]}] \
            [expr {[dict get $short pushout_fail] == [dict get $full pushout_fail]}] \
            [expr {int([dict get $short converged])}] [expr {[dict get $short steps] < [dict get $full steps]}] \
            [lands $short pushout [pushout_root $curve $::boundary $::high]]
    } -result {1 1 1 1 1}
}

test search-pushout-only-anchor {a deck without the lines the edit needs fails} -body {
    whetau::constraint::pushout_only "let running = 1\n"
} -returnCodes error -match glob -result {*is found 0 times in the constraint template, not once*}

test search-pushout-only-twice {a deck with a line the edit needs twice fails} -body {
    whetau::constraint::pushout_only "  let stage = passfail\n  let stage = passfail\n  let converged = po_closed * pf_closed\n"
} -returnCodes error -match glob -result {*let stage = passfail* is found 2 times*}

# STILL ARCS
# The disturbance boundary and the pass-fail boundary are both where the output flips, and the
# bracket is bisected to it: about log2 of the window over the tolerance, plus the two ends.
test search-still {a still arc closes on the flip within 0.5 ps, by bisection} -body {
    set figures [search 3 CHANGE 0]
    set bisections [expr {int(ceil(log(($::high - $::low) / $::tol) / log(2)))}]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] \
        [lands $figures pushout $::boundary] [lands $figures passfail $::boundary] \
        [expr {[dict get $figures steps] <= $bisections + 2}]
} -result {1 1 1 1 1}

test search-still-smooth {a disturbance that grows smoothly is followed by its logarithm, and both boundaries close in no more runs than bisection takes for one} -body {
    set figures [search 4 CHANGE 0]
    set bisections [expr {int(ceil(log(($::high - $::low) / $::tol) / log(2)))}]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] \
        [lands $figures pushout $::boundary] [lands $figures passfail [expr {$::boundary - 3e-12}]] \
        [expr {[dict get $figures steps] <= $bisections}]
} -result {1 1 1 1 1}

# A warm bracket of a still arc starts at its own loose end, and the window's loose end is run
# only where that end fails.
test search-still-warm {a warm still bracket needs no run at the window's loose end} -body {
    set cold [search 4 CHANGE 0]
    set warm [search 4 CHANGE 0 HAS_UP 1 UP [expr {$::boundary + 3e-12}] UP_PF [expr {$::boundary - 3e-12}]]
    list [expr {int([dict get $warm bracket])}] [expr {int([dict get $warm converged])}] \
        [lands $warm pushout $::boundary] [expr {int([dict get $warm fallbacks])}] \
        [expr {[dict get $warm steps] < [dict get $cold steps]}]
} -result {1 1 1 0 1}

test search-still-warm-too-tight {a warm still bracket on the failing side runs the window's loose end and still closes} -body {
    set figures [search 4 CHANGE 0 HAS_UP 1 UP [expr {$::boundary - 2e-10}] UP_PF [expr {$::boundary - 2e-10}]]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] \
        [lands $figures pushout $::boundary] [expr {int([dict get $figures fallbacks])}]
} -result {1 1 1 1}

test search-still-warm-loose-end-fails {a warm still bracket on the failing side of a boundary beyond the window is reported, not searched} -body {
    set figures [search 4 CHANGE 0 BOUNDARY 4.5e-10 HAS_UP 1 UP 3e-10 UP_PF 3e-10]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] [expr {int([dict get $figures steps])}]
} -result {0 0 2}

# WARM BRACKETS
test search-warm-holds {a warm bracket around the pushout root needs no fallback and fewer runs} -body {
    set cold [search 1]
    set warm [search 1 HAS_UP 1 UP [expr {[pushout_root 1 $boundary $high] + 3e-12}]]
    concat [summary $warm 1] [expr {[dict get $warm steps] < [dict get $cold steps]}]
} -result {1 1 1 1 1 0 1}

test search-warm-too-loose {a warm bracket wholly on the passing side falls back to the tight end} -body {
    summary [search 2 HAS_UP 1 UP [expr {[pushout_root 2 $boundary $high] + 2e-10}]] 2
} -result {1 1 1 1 1 1}

test search-warm-too-tight {a warm bracket wholly on the failing side falls back to the loose end} -body {
    summary [search 1 HAS_UP 1 UP [expr {[pushout_root 1 $boundary $high] - 2e-10}]] 1
} -result {1 1 1 1 1 1}

# PARTNER ROWS
# The first point of a table starts from a sibling cell's value with the margin the cell table
# gives. A bracket that misses the boundary falls back to the window, is counted, and still
# closes on it.
set sibling_margin 3e-11

test search-partner-holds {a sibling value 3 ps from the pushout root needs no fallback and fewer runs than a cold search} -body {
    set cold [search 1]
    set warm [search 1 HAS_PARTNER 1 PARTNER [expr {[pushout_root 1 $boundary $high] + 3e-12}] PARTNER_MARGIN $sibling_margin]
    concat [summary $warm 1] [expr {[dict get $warm steps] < [dict get $cold steps]}]
} -result {1 1 1 1 1 0 1}

test search-partner-too-tight {a sibling value 200 ps on the failing side falls back to the loose end} -body {
    summary [search 1 HAS_PARTNER 1 PARTNER [expr {[pushout_root 1 $boundary $high] - 2e-10}] PARTNER_MARGIN $sibling_margin] 1
} -result {1 1 1 1 1 1}

test search-partner-too-loose {a sibling value 200 ps on the passing side falls back to the tight end} -body {
    summary [search 2 HAS_PARTNER 1 PARTNER [expr {[pushout_root 2 $boundary $high] + 2e-10}] PARTNER_MARGIN $sibling_margin] 2
} -result {1 1 1 1 1 1}

test search-partner-offset {the offset moves the first guess: a sibling value 40 ps tight with a 40 ps offset holds} -body {
    summary [search 1 HAS_PARTNER 1 PARTNER [expr {[pushout_root 1 $boundary $high] - 4e-11}] PARTNER_OFFSET 4e-11 PARTNER_MARGIN $sibling_margin] 1
} -result {1 1 1 1 1 0}

test search-partner-no-margin {without a first-point margin the partner value is not used and the search is cold} -body {
    set cold [search 1]
    set partner [search 1 HAS_PARTNER 1 PARTNER [expr {[pushout_root 1 $boundary $high] + 3e-12}]]
    expr {[dict get $partner steps] == [dict get $cold steps]}
} -result 1

# PASS-FAIL GAP
# Where the passing runs give no line to extend, the first pass-fail run goes the gap predicted
# from the row before and a margin below the pushout value. A gap predicted too small is doubled
# until a run fails, and each doubling is counted.
test search-gap-holds {a gap predicted from the row before brackets the pass-fail boundary with no fallback} -body {
    set root [pushout_root 5 $boundary $high]
    summary [search 5 HAS_UP 1 UP [expr {$root + 1e-12}] UP_PF [expr {$boundary + 1e-12}]] 5
} -result {1 1 1 1 1 0}

test search-gap-too-small {a gap predicted at a thirtieth of the true one is doubled and still closes} -body {
    set root [pushout_root 5 $boundary $high]
    set figures [search 5 HAS_UP 1 UP [expr {$root + 1e-12}] UP_PF [expr {$root + 1e-12 - 2e-12}]]
    lrange [summary $figures 5] 0 4
} -result {1 1 1 1 1}

test search-gap-too-small-counted {the doubled gap is counted as a fallback} -body {
    set root [pushout_root 5 $boundary $high]
    set figures [search 5 HAS_UP 1 UP [expr {$root + 1e-12}] UP_PF [expr {$root + 1e-12 - 2e-12}]]
    expr {[dict get $figures fallbacks] >= 1}
} -result 1

# BRACKETS THAT DO NOT HOLD
test search-loose-end-fails {a boundary beyond the loose end is reported, not searched} -body {
    set figures [search 1 BOUNDARY 4.5e-10]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] [expr {int([dict get $figures steps])}]
} -result {0 0 1}

test search-tight-end-passes {a boundary beyond the tight end is reported, not searched} -body {
    set figures [search 1 BOUNDARY -4.5e-10]
    list [expr {int([dict get $figures bracket])}] [expr {int([dict get $figures converged])}] [expr {int([dict get $figures steps])}]
} -result {0 0 2}

# STEP LIMIT
test search-step-limit {a search stops at its step count and is not closed} -body {
    set figures [search 1 STEP_LIMIT 4]
    list [expr {int([dict get $figures steps])}] [expr {int([dict get $figures converged])}] [expr {int([dict get $figures bracket])}]
} -result {4 0 1}

cleanupTests
