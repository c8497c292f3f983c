namespace eval whetau::constraint {
    variable tmax 2e-12         ;# from the convergence run in doc/convergence.md
    variable tolerance 0.5e-12
    variable pushout 1.1
    variable rail 0.1
    variable settle 6e-10
    variable may_fail {m_tcq m_cross}
    variable step_limit 0.1e-12 ;# boundary shift allowed against a quarter of the step
    variable scale 40e-12       ;# clock-to-Q growth per e-fold near the boundary, shapes the search only
    variable near 10e-12        ;# warm margin with both neighbours
    variable spread 0.05        ;# of the neighbours' steps, added to that margin
    variable far 50e-12         ;# warm margin with one neighbour
    variable slope 0.6          ;# boundary shift per unit of slew step, added to that margin
    variable shape 0.2          ;# of a partner row's step, added to the near margin
    variable mirror_offset 50e-12 ;# hold's first point above the setup value with its sign turned
    variable window 5e-10       ;# beyond both edges' ramps at the loose and tight ends
    variable store_at 4.5e-10   ;# inputs move from their storing levels to the arc's
    variable fast 2e-11         ;# ramp of the storing edges
    variable ready 6.8e-10      ;# from the last storing edge to the arc, where the cell table gives no time of its own
}

# The template's step is accepted when both boundaries lie within the step limit of a run at a
# quarter of the step. Returns the larger shift.
proc whetau::constraint::step_shift {coarse fine} {
    set worst 0.0
    foreach name {pushout passfail} {
        foreach run [list $coarse $fine] {
            if {![dict exists $run $name] || ![whetau::is_number [dict get $run $name]]} {
                whetau::fail "step check: $name is missing or not a number in '$run'"
            }
        }
        set shift [expr {abs([dict get $coarse $name] - [dict get $fine $name])}]
        if {$shift > $worst} {
            set worst $shift
        }
    }
    return $worst
}

proc whetau::constraint::step_ok {coarse fine} {
    variable step_limit
    return [expr {[whetau::constraint::step_shift $coarse $fine] <= $step_limit}]
}

# ARC STIMULUS
# The constrained pin moves from FROM to TO at an offset before (setup) or after (hold) the
# related pin's edge, with every other input at its side-state level. A change arc must take the
# output from its stored level to the one the cell settles to with the pin at its level at the
# edge, and a still arc must leave it where it is. The stored state is chosen so that the arc
# does what the cell table says, and so that the other outcome differs.
proc whetau::constraint::arc {cell pin related type edge {side ""}} {
    set cell [whetau::cells::full $cell]
    set entry {}
    foreach candidate [whetau::cells::get $cell constraints] {
        if {[dict get $candidate pin] eq $pin && [dict get $candidate related] eq $related && $type in [dict get $candidate types]} {
            set entry $candidate
        }
    }
    if {$entry eq ""} {
        whetau::fail "cell table: $cell has no $type arc of $pin against $related"
    }
    foreach key {pin related types kinds sides} {
        if {![dict exists $entry $key]} {
            whetau::fail "cell table: the $pin constraint entry of $cell has no '$key'"
        }
    }
    if {$edge ni {rise_constraint fall_constraint}} {
        whetau::fail "constraint table '$edge' is not rise_constraint or fall_constraint"
    }
    set short [string range $edge 0 3]
    if {![dict exists $entry kinds $type $short] || [dict get $entry kinds $type $short] ni {change still}} {
        whetau::fail "cell table: $cell $pin $type $edge has no kind change or still"
    }
    if {$side eq ""} {
        set side [lindex [dict get $entry sides] 0]
    } elseif {$side ni [dict get $entry sides]} {
        whetau::fail "cell table: $cell $pin has no side state '$side'"
    }
    return [dict create pin $pin related $related type $type edge $edge side $side \
        kind [dict get $entry kinds $type $short]]
}

proc whetau::constraint::side_text {side} {
    if {![dict size $side]} {
        return "no side state"
    }
    set parts {}
    dict for {pin level} $side {
        lappend parts $pin=$level
    }
    return [join $parts " "]
}

proc whetau::constraint::stimulus {cell arc} {
    set cell [whetau::cells::full $cell]
    dict with arc {}
    set what "$cell $pin $type $edge ([whetau::constraint::side_text $side])"
    switch -glob -- $type {
        setup_* { set direction -1 }
        hold_* { set direction 1 }
        default { whetau::fail "constraint timing type '$type' is not setup or hold" }
    }
    switch -glob -- $type {
        *_rising { set rising 1 }
        *_falling { set rising 0 }
        default { whetau::fail "constraint timing type '$type' names no edge of the related pin" }
    }
    switch -- $edge {
        rise_constraint { set from 0; set to 1 }
        fall_constraint { set from 1; set to 0 }
        default { whetau::fail "constraint table '$edge' is not rise_constraint or fall_constraint" }
    }

    # related edge against the cell's group
    set group [whetau::cells::kind $cell]
    switch -- $group {
        ff {
            if {[whetau::cells::group_attribute $cell clocked_on] ne $related || !$rising} {
                whetau::fail "$what: the flop is clocked on $related rising, so the arc must be a _rising type"
            }
        }
        latch {
            if {[whetau::cells::group_attribute $cell enable] ne $related || $rising} {
                whetau::fail "$what: the latch closes on $related falling, so the arc must be a _falling type"
            }
        }
        statetable {
            set attributes [dict get [whetau::cells::get $cell pins] $related]
            if {![dict exists $attributes clock_gate_clock_pin] || !$rising} {
                whetau::fail "$what: the clock gate captures on its clock_gate_clock_pin rising"
            }
        }
    }

    # every other input needs a side level
    set inputs [whetau::cells::inputs $cell]
    foreach name [list $pin $related] {
        if {$name ni $inputs} {
            whetau::fail "$what: $name is not an input of the cell"
        }
    }
    whetau::cells::check_levels $cell $side [list $pin $related] "$what: the side state"
    set others {}
    foreach input $inputs {
        if {$input ne $pin && $input ne $related} {
            if {![dict exists $side $input] || [dict get $side $input] ni {0 1}} {
                whetau::fail "$what: the side state gives no level 0 or 1 for $input"
            }
            lappend others $input
        }
    }
    set prior [dict merge $side [list $pin $from]]
    set level [expr {$direction < 0 ? $to : $from}]
    set at [dict merge $side [list $pin $level]]
    set wrong [dict merge $side [list $pin [expr {1 - $level}]]]
    if {[whetau::cells::forced $cell $at] || [whetau::cells::forced $cell $wrong]} {
        whetau::fail "$what: the side state holds the cell in clear or preset"
    }

    # stored state
    set found {}
    foreach state {0 1} {
        set before [whetau::cells::before $cell $prior $state]
        set after [whetau::cells::after $cell $at $state]
        if {$after == [whetau::cells::after $cell $wrong $state]} continue
        if {($kind eq "change") == ($before != $after)} {
            lappend found [list $state $before $after]
        }
    }
    if {![llength $found]} {
        whetau::fail "$what: the cell table marks it $kind, but no stored state makes the output [expr {$kind eq {change} ? {move} : {stay}}] while the other outcome differs"
    }
    lassign [lindex $found 0] state before after

    # storing vectors
    # A flop stores through its own next_state, with no dependence on the unknown state at
    # power-up. For each level of the constrained pin that allows it, the levels with the fewest
    # inputs moved from the arc's are taken, ties going to the first in code order, and the
    # vector with the fewest moves comes first. The other level of a mode pin (SCE) selects the
    # other mode, and a mux node that floats in one mode keeps the charge of the last write, so
    # both are searched. Latch and clock gate show their data while open, so they store the
    # arc's own levels.
    set vectors [list $prior]
    if {$group eq "ff"} {
        set best {}
        set count [llength [dict keys $prior]]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set levels {}
            set moved 0
            set i 0
            foreach name [dict keys $prior] {
                set value [expr {($code >> $i) & 1}]
                dict set levels $name $value
                incr moved [expr {$value != [dict get $prior $name]}]
                incr i
            }
            if {![whetau::constraint::stores $cell $levels $state]} continue
            set key [dict get $levels $pin]
            if {![dict exists $best $key] || $moved < [lindex [dict get $best $key] 0]} {
                dict set best $key [list $moved $code $levels]
            }
        }
        if {![dict size $best]} {
            whetau::fail "$what: no input levels store $state"
        }
        set vectors [lmap item [lsort -integer -index 0 [lsort -integer -index 1 [dict values $best]]] {lindex $item 2}]
    }
    set storing [lindex $vectors 0]
    if {[dict exists $arc store] && [dict get $arc store] ne ""} {
        set storing [dict get $arc store]
        if {[catch {dict keys $storing} names] || [llength $storing] != 2 * [llength $names] || [lsort $names] ne [lsort [dict keys $prior]]} {
            whetau::fail "$what: the storing levels '$storing' must give each of [join [dict keys $prior] {, }] once"
        }
        set text [whetau::constraint::side_text $storing]
        dict for {name value} $storing {
            if {$value ni {0 1}} {
                whetau::fail "$what: the storing levels give '$value' for $name, not 0 or 1"
            }
        }
        set ordered {}
        foreach name [dict keys $prior] {
            dict set ordered $name [dict get $storing $name]
        }
        set storing $ordered
        if {$group ne "ff" && $storing ne $prior} {
            whetau::fail "$what: a latch or clock gate stores the arc's own levels, not $text"
        }
        if {$group eq "ff" && ![whetau::constraint::stores $cell $storing $state]} {
            whetau::fail "$what: $text does not store $state"
        }
    }
    return [dict create DIRECTION $direction RISING $rising FROM $from TO $to STORE $before EXPECT $after \
        STATE $state KIND [expr {$kind eq "change"}] DSTORE [dict get $storing $pin] PRIOR $from \
        LEVELS $storing SIDE $side VECTORS $vectors]
}

# levels that store the state whatever was stored before, outside clear and preset
proc whetau::constraint::stores {cell levels state} {
    if {[whetau::cells::forced $cell $levels]} {
        return 0
    }
    return [expr {[whetau::cells::after $cell $levels 0] == $state && [whetau::cells::after $cell $levels 1] == $state}]
}

# Time from the last storing edge to the arc's first edge: the cell table's, or the default.
proc whetau::constraint::ready {cell} {
    variable ready
    set cell [whetau::cells::full $cell]
    if {![dict exists [whetau::cells::get $cell] ready]} {
        return $ready
    }
    set value [dict get [whetau::cells::get $cell] ready]
    if {![whetau::is_number $value] || $value < $ready} {
        whetau::fail "cell table: the ready time of $cell is '$value', not a number of at least [expr {$ready * 1e9}] ns"
    }
    return $value
}

# criteria and search constants, shared with the search testbench
proc whetau::constraint::search_map {} {
    set map {}
    foreach name {tolerance scale near far} {
        dict set map [string toupper $name] [whetau::literal [set whetau::constraint::$name]]
    }
    foreach name {pushout rail spread slope shape} {
        dict set map [string toupper $name] [set whetau::constraint::$name]
    }
    return $map
}

# fragments with the closing check placed inside the bracket update
proc whetau::constraint::fragments {} {
    set map {}
    foreach name {stages reset choose criteria stimulus} {
        dict set map [string toupper $name] [whetau::deck::fragment $name]
    }
    dict set map UPDATE [string map [list @CLOSED@ [whetau::deck::fragment closed]] [whetau::deck::fragment update]]
    return $map
}

# SOURCES AND MEASURES
# Side inputs hold their storing levels until the storing edge has passed and then move to their
# arc levels, at fixed times. The related and constrained pins are altered point by point.
proc whetau::constraint::sources {cell arc stimulus vdd} {
    variable store_at
    variable fast
    set lines {}
    foreach input [whetau::cells::inputs $cell] {
        set net [string tolower $input]
        if {$input eq [dict get $arc related]} {
            lappend lines "vrel $net 0 pwl(0 0 1n 0)"
        } elseif {$input eq [dict get $arc pin]} {
            lappend lines "vpin $net 0 pwl(0 0 1n 0)"
        } else {
            set first [expr {[dict get $stimulus LEVELS $input] * $vdd}]
            set then [expr {[dict get $stimulus SIDE $input] * $vdd}]
            set t1 [whetau::literal $store_at]
            set t2 [whetau::literal [expr {$store_at + $fast}]]
            lappend lines "v$net $net 0 pwl(0 $first $t1 $first $t2 $then)"
        }
    }
    return [join $lines \n]
}

# A change arc times the output edge from the related pin's measured edge, or on the latch
# from the constrained pin's own edge (its D to Q). Once within the rail tolerance of the
# expected level, the output must stay there, which catches a clock gate pulse that dips.
proc whetau::constraint::measures {cell arc stimulus} {
    set out [string tolower [whetau::cells::get $cell output]]
    set related [string tolower [dict get $arc related]]
    set pin [string tolower [dict get $arc pin]]
    set expect [expr {[dict get $stimulus EXPECT] ? "rise" : "fall"}]
    if {[whetau::cells::kind $cell] eq "latch"} {
        set edge [expr {[dict get $stimulus TO] ? "rise" : "fall"}]
        set trig "v($pin) val=\$&vhalf $edge=1 td=\$&tdm"
    } else {
        set edge [expr {[dict get $stimulus RISING] ? "rise" : "fall"}]
        set trig "v($related) val=\$&vhalf $edge=2"
    }
    set extreme [expr {[dict get $stimulus EXPECT] ? "min" : "max"}]
    set lines [list \
        "meas tran m_tcq trig $trig targ v($out) val=\$&vhalf $expect=1 td=\$&tdm" \
        "meas tran m_cross when v($out)=\$&vnear $expect=1 td=\$&tdm" \
        "if m_cross > 0" \
        "  let tfar = m_cross + 1e-12" \
        "  meas tran m_far $extreme v($out) from=\$&tfar to=\$&tend" \
        "end"]
    return [join $lines "\n    "]
}

# up is {slew pushout passfail}: the related-pin slew of the row before and its values. partner
# is a dict of a partner row of the same slews: its pushout values, those of its row before (up)
# where there is one, and the offset and margin of the table's first point (margin 0 for none).
# pushout_only 1 ends each point's search once the pushout (or disturbance) boundary closes,
# without the pass-fail search, as the off-grid check's direct searches need.
proc whetau::constraint::deck {cell corner context arc clock_slew slews {probe {}} {up {}} {partner {}} {pushout_only 0}} {
    variable tmax
    variable tolerance
    variable settle
    variable window
    variable store_at
    variable fast
    if {[llength $probe] && [llength $probe] != [llength $slews]} {
        whetau::fail "probe offsets and slews differ in count"
    }
    set up_values {}
    set up_passfail {}
    set up_slew 0.0
    if {[llength $up]} {
        if {[llength $up] != 3} {
            whetau::fail "the row before must be given as {slew pushout passfail}, got '$up'"
        }
        lassign $up up_slew up_values up_passfail
        if {[llength $up_values] != [llength $slews] || [llength $up_passfail] != [llength $slews]} {
            whetau::fail "the row before has [llength $up_values] pushout and [llength $up_passfail] pass-fail values for [llength $slews] slews"
        }
        foreach value [list $up_slew {*}$up_values {*}$up_passfail] {
            if {![whetau::is_number $value]} {
                whetau::fail "the row before has '$value' where a number is expected"
            }
        }
    }
    set partner_values {}
    set partner_up {}
    set partner_offset 0
    set partner_margin 0
    if {[dict size $partner]} {
        foreach key {values offset margin} {
            if {![dict exists $partner $key]} {
                whetau::fail "the partner row gives no $key: '$partner'"
            }
        }
        set partner_values [dict get $partner values]
        set partner_offset [dict get $partner offset]
        set partner_margin [dict get $partner margin]
        if {[dict exists $partner up]} {
            set partner_up [dict get $partner up]
        }
        foreach list [list $partner_values $partner_up] {
            if {[llength $list] && [llength $list] != [llength $slews]} {
                whetau::fail "the partner row has [llength $list] values for [llength $slews] slews"
            }
        }
        foreach value [list $partner_offset $partner_margin {*}$partner_values {*}$partner_up] {
            if {![whetau::is_number $value]} {
                whetau::fail "the partner row has '$value' where a number is expected"
            }
        }
    }
    set cell [whetau::cells::full $cell]
    if {![dict exists $arc kind]} {
        set arc [whetau::constraint::arc $cell [dict get $arc pin] [dict get $arc related] [dict get $arc type] [dict get $arc edge] \
            [expr {[dict exists $arc side] ? [dict get $arc side] : ""}]]
    }
    set stimulus [whetau::constraint::stimulus $cell $arc]
    set map [whetau::deck::base_map $cell $corner $context]
    dict set map TMAX [whetau::deck::tmax [dict get $context options] $tmax]
    set map [dict merge $map [whetau::constraint::search_map]]
    dict set map TOLERANCE [whetau::literal [expr {[dict exists $context tolerance] ? [dict get $context tolerance] : $tolerance}]]
    dict set map RAMP [whetau::literal [whetau::deck::ramp 1.0 [dict get $context header]]]
    dict set map SETTLE [whetau::literal [expr {[dict exists $context settle] ? [dict get $context settle] : $settle}]]
    dict set map LEAD [whetau::literal [expr {[dict exists $context lead] ? [dict get $context lead] : 0.0}]]
    dict set map READY [whetau::literal [whetau::constraint::ready $cell]]
    dict set map WINDOW [whetau::literal $window]
    dict set map STORE_AT [whetau::literal $store_at]
    dict set map FAST [whetau::literal $fast]
    dict set map PIN [dict get $arc pin]
    dict set map TIMING_TYPE [dict get $arc type]
    dict set map CONSTRAINT [dict get $arc edge]
    dict set map SIDE_TEXT [whetau::constraint::side_text [dict get $arc side]]
    dict set map KIND [dict get $arc kind]
    dict set map CLOCK_SLEW [whetau::literal [expr {$clock_slew * 1e-9}]]
    dict set map OUT [string tolower [whetau::cells::get $cell output]]
    dict set map LOAD [whetau::literal [dict get $context load]]
    dict set map SOURCES [whetau::constraint::sources $cell $arc $stimulus [dict get $map VDD]]
    dict set map MEASURES [whetau::constraint::measures $cell $arc $stimulus]
    foreach name {DIRECTION RISING FROM TO STORE EXPECT DSTORE PRIOR} {
        dict set map $name [dict get $stimulus $name]
    }
    dict set map CHANGE [dict get $stimulus KIND]
    dict set map TRIGPIN [expr {[whetau::cells::kind $cell] eq "latch"}]
    set map [dict merge $map [whetau::constraint::fragments]]

    set values {}
    set i 0
    foreach slew $slews {
        lappend values "let sd\[$i\] = [whetau::literal [expr {$slew * 1e-9}]]"
        if {[llength $probe]} {
            lappend values "let xprobe\[$i\] = [whetau::literal [lindex $probe $i]]"
        }
        if {[llength $up_values]} {
            lappend values "let up_po\[$i\] = [whetau::literal [lindex $up_values $i]]"
            lappend values "let up_pf\[$i\] = [whetau::literal [lindex $up_passfail $i]]"
        }
        if {[llength $partner_values]} {
            lappend values "let partner_po\[$i\] = [whetau::literal [lindex $partner_values $i]]"
        }
        if {[llength $partner_up]} {
            lappend values "let partner_up\[$i\] = [whetau::literal [lindex $partner_up $i]]"
        }
        incr i
    }
    dict set map POINTS [llength $slews]
    dict set map POINT_VALUES [join $values \n]
    dict set map PROBE [expr {[llength $probe] > 0}]
    if {$pushout_only ni {0 1}} {
        whetau::fail "pushout_only must be 0 or 1, got '$pushout_only'"
    }
    dict set map HAS_UP [expr {[llength $up_values] > 0}]
    dict set map UP_CLOCK_SLEW [whetau::literal [expr {$up_slew * 1e-9}]]
    dict set map HAS_PARTNER [expr {[llength $partner_values] > 0}]
    dict set map HAS_PARTNER_UP [expr {[llength $partner_up] > 0}]
    dict set map PARTNER_OFFSET [whetau::literal $partner_offset]
    dict set map PARTNER_MARGIN [whetau::literal $partner_margin]
    set text [whetau::deck::fill [whetau::deck::template constraint] $map]
    if {$pushout_only} {
        set text [whetau::constraint::pushout_only $text]
    }
    return $text
}

# A direct search of the off-grid check needs only the pushout (or disturbance) boundary, and
# the pass-fail search that follows it in a table's search never moves it. Its deck is the
# table's deck with two lines edited: the search ends where it would move on to the pass-fail
# stage, and it counts as converged on the pushout bracket alone. The lines are edited here,
# rather than switched by a variable in the template, so that a table's deck and its cache entry
# stay as they were. Each line must be found exactly once.
proc whetau::constraint::pushout_only {text} {
    foreach {pattern replacement} {
        {^( *)let stage = passfail$} "\\1let stage = passfail\n\\1let running = 0"
        {^( *)let converged = po_closed \* pf_closed$} {\1let converged = po_closed}
    } {
        set count [regsub -all -line $pattern $text $replacement text]
        if {$count != 1} {
            whetau::fail "pushout-only deck: '$pattern' is found $count times in the constraint template, not once"
        }
    }
    return $text
}

proc whetau::constraint::figures {count {probe 0}} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach name {pushout_pass pushout_fail passfail_pass passfail_fail tcqref steps fallbacks bracket store converged} {
            lappend names ${name}_$i
        }
        if {$probe} {
            lappend names probe_tcq_$i probe_qend_$i probe_passfail_$i probe_pushout_$i probe_disturbance_$i probe_dipped_$i
        }
    }
    return $names
}

# The cell table's sibling of a constraint entry, {} where it has none or the sibling is not
# among the cells of the run: {cell margin}.
proc whetau::constraint::sibling {cell entry cells} {
    if {![dict exists $entry sibling]} {
        return {}
    }
    set sibling [dict get $entry sibling]
    if {![dict exists $sibling cell]} {
        whetau::fail "cell table: the [dict get $entry pin] sibling of $cell names no cell"
    }
    set margin [expr {[dict exists $sibling margin] ? [dict get $sibling margin] : 0}]
    if {![whetau::is_number $margin] || $margin < 0} {
        whetau::fail "cell table: the [dict get $entry pin] sibling margin of $cell is '$margin', not a number of at least 0"
    }
    set other [whetau::cells::full [dict get $sibling cell]]
    if {$other eq $cell} {
        whetau::fail "cell table: $cell names itself as its sibling"
    }
    set match 0
    foreach candidate [whetau::cells::get $other constraints] {
        if {[dict get $candidate pin] eq [dict get $entry pin] && [dict get $candidate related] eq [dict get $entry related]
                && [dict get $candidate types] eq [dict get $entry types] && [llength [dict get $candidate sides]] == 1} {
            set match 1
        }
    }
    if {!$match} {
        whetau::fail "cell table: the sibling $other has no [dict get $entry pin] arc against [dict get $entry related] of the same types under one side state"
    }
    if {$other ni $cells} {
        return {}
    }
    return [list $other $margin]
}

# cells of a run with every cell named as a sibling ahead of the others, each group in the order given
proc whetau::constraint::order {cells} {
    set full [lmap name $cells {whetau::cells::full $name}]
    set first {}
    set rest {}
    foreach name $cells cell $full {
        set named 0
        foreach other $full {
            foreach entry [whetau::cells::get $other constraints] {
                if {[dict exists $entry sibling cell] && [whetau::cells::full [dict get $entry sibling cell]] eq $cell} {
                    set named 1
                }
            }
        }
        if {$named} {
            lappend first $name
        } else {
            lappend rest $name
        }
    }
    return [concat $first $rest]
}

# One job a row: one arc, edge, side state and storing vector, one related-pin slew, every
# constrained-pin slew. A row after the first waits for the row before, whose values start its
# searches. A row also waits for its partner row and the row before that: the same row of a
# sibling cell's table (first side state and vector) where the cell table names a sibling that is
# in the run (cells), and otherwise, for a hold table, the same row of the setup table of the same
# edge, side state and storing vector, or its first vector where it has fewer. The partner row is
# the one at the same related-pin slew, and none where the partner's grid lacks that slew. Where
# the partner's constrained-pin slews differ, its values are interpolated onto the row's own.
# grids_of gives the grids of the other cells of the run.
proc whetau::constraint::jobs {cell corner context {cells {}} {grids_of {}}} {
    variable may_fail
    variable mirror_offset
    set jobs {}
    set grids [dict get $context grids]
    set cells [lmap name $cells {whetau::cells::full $name}]
    dict for {key entry} [whetau::cells::constraint_tables $cell] {
        lassign $key - - type edge
        set sibling [whetau::constraint::sibling $cell $entry $cells]
        set grid [whetau::header::table $grids $cell $key]
        set related [dict get $grid index_1]
        set constrained [dict get $grid index_2]

        # partner table
        # A sibling given only for its steps serves the setup tables, and the hold tables follow
        # the cell's own setup tables, whose steps lay closer in the release Liberty of 0abff4e
        # (sdfxtp_1 D hold rise: 9 and 34 ps off, against 32 and 45 ps).
        set partner {}
        set setup [string map {hold_ setup_} $type]
        set mirror [expr {[string match hold_* $type] && $setup in [dict get $entry types]}]
        if {[llength $sibling]} {
            lassign $sibling other margin
            if {$margin > 0 || !$mirror} {
                set other_grids [expr {[dict exists $grids_of $other] ? [dict get $grids_of $other] : $grids}]
                set partner [list $other $key 1 0.0 $margin 0 [whetau::header::table $other_grids $other $key]]
            }
        }
        if {![llength $partner] && $mirror} {
            set setup_key [lreplace $key 2 2 $setup]
            set partner [list $cell $setup_key -1 $mirror_offset $mirror_offset 1 [whetau::header::table $grids $cell $setup_key]]
        }

        set setup_stores {}
        if {$mirror} {
            foreach variant [whetau::constraint::variants $cell $entry $setup $edge] {
                dict incr setup_stores [dict get $variant side]
            }
        }

        foreach variant [whetau::constraint::variants $cell $entry $type $edge] {
            dict with variant {}
            set row 0
            set before {}
            foreach slew $related {
                set id [list constraint $cell {*}$key $name $row]
                set job [dict create id $id figures [whetau::constraint::figures [llength $constrained]] \
                    may_fail $may_fail arc $arc side $side store $store row $row index_1 $related index_2 $constrained]
                set links {}
                if {$row > 0} {
                    dict set links before $before
                }
                if {[llength $partner]} {
                    lassign $partner other other_key sign offset margin same_side other_grid
                    set other_name [whetau::constraint::variant 0 0]
                    if {$same_side} {
                        set other_name [whetau::constraint::variant $side [expr {$store < [dict get $setup_stores $side] ? $store : 0}]]
                    }
                    set other_related [dict get $other_grid index_1]
                    set at [whetau::constraint::slot $other_related $slew]
                    if {$at >= 0} {
                        dict set links partner [list constraint $other {*}$other_key $other_name $at]
                        set up_at [expr {$row > 0 ? [whetau::constraint::slot $other_related [lindex $related [expr {$row - 1}]]] : -1}]
                        if {$up_at >= 0} {
                            dict set links partner_up [list constraint $other {*}$other_key $other_name $up_at]
                        }
                        dict set links sign $sign
                        dict set links offset $offset
                        dict set links margin $margin
                        if {[dict get $other_grid index_2] ne $constrained} {
                            dict set links partner_slews [dict get $other_grid index_2]
                        }
                    }
                }
                set after {}
                foreach link {before partner partner_up} {
                    if {[dict exists $links $link]} {
                        lappend after [dict get $links $link]
                    }
                }
                if {![llength $after]} {
                    dict set job deck [whetau::constraint::deck $cell $corner $context $arc $slew $constrained]
                } else {
                    set up_slew [expr {$row > 0 ? [lindex $related [expr {$row - 1}]] : 0}]
                    dict set job after $after
                    dict set job build [list whetau::constraint::next_row $cell $corner $context $arc $slew \
                        $constrained $up_slew $links]
                }
                lappend jobs $job
                set before $id
                incr row
            }
        }
    }
    return $jobs
}

# The searches of a table: one a side state and storing vector, side states first, each as
# {side INDEX store INDEX name NAME arc ARC} with the storing levels in the arc.
proc whetau::constraint::variants {cell entry type edge} {
    set out {}
    set side 0
    foreach levels [dict get $entry sides] {
        set arc [whetau::constraint::arc $cell [dict get $entry pin] [dict get $entry related] $type $edge $levels]
        set store 0
        foreach vector [dict get [whetau::constraint::stimulus $cell $arc] VECTORS] {
            lappend out [dict create side $side store $store name [whetau::constraint::variant $side $store] \
                arc [dict replace $arc store $vector]]
            incr store
        }
        incr side
    }
    return $out
}

# the name of a side state and storing vector in job ids: side0 for the first vector, side0-store1
# for the second
proc whetau::constraint::variant {side store} {
    if {$store == 0} {
        return side$side
    }
    return side$side-store$store
}

# the place of a slew in an index, -1 where it is not there
proc whetau::constraint::slot {index slew} {
    set i 0
    foreach value $index {
        if {abs($value - $slew) < 1e-9} {
            return $i
        }
        incr i
    }
    return -1
}

# A row's values interpolated from one list of slews onto another, linear between the nearest
# two and held at the end values outside them. It only places a first bracket.
proc whetau::constraint::resample {from values to} {
    set out {}
    foreach slew $to {
        if {$slew <= [lindex $from 0]} {
            lappend out [lindex $values 0]
            continue
        }
        if {$slew >= [lindex $from end]} {
            lappend out [lindex $values end]
            continue
        }
        set i 0
        while {[lindex $from [expr {$i + 1}]] < $slew} {
            incr i
        }
        set low [lindex $from $i]
        set high [lindex $from [expr {$i + 1}]]
        set u [expr {double($slew - $low) / ($high - $low)}]
        lappend out [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values [expr {$i + 1}]]}]
    }
    return $out
}

# pushout and pass-fail values of a finished row
proc whetau::constraint::row_values {id done count} {
    set figures [dict get $done $id figures]
    set pushout {}
    set passfail {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [whetau::constraint::point $id $figures $i] po pf
        lappend pushout $po
        lappend passfail $pf
    }
    return [list $pushout $passfail]
}

# deck of a row from the finished rows it waits for: links holds the row before (before), the
# partner row (partner) and its row before (partner_up), the sign the partner's values take, and
# the offset and margin of the first point
proc whetau::constraint::next_row {cell corner context arc slew slews up_slew links done} {
    set count [llength $slews]
    set up {}
    if {[dict exists $links before]} {
        set up [list $up_slew {*}[whetau::constraint::row_values [dict get $links before] $done $count]]
    }
    set partner {}
    if {[dict exists $links partner]} {
        set sign [dict get $links sign]
        set from [expr {[dict exists $links partner_slews] ? [dict get $links partner_slews] : $slews}]
        foreach {name key} {partner values partner_up up} {
            if {![dict exists $links $name]} continue
            set pushout [lindex [whetau::constraint::row_values [dict get $links $name] $done [llength $from]] 0]
            if {$from ne $slews} {
                set pushout [whetau::constraint::resample $from $pushout $slews]
            }
            dict set partner $key [lmap value $pushout {expr {$sign * $value}}]
        }
        dict set partner offset [dict get $links offset]
        dict set partner margin [dict get $links margin]
    }
    return [whetau::constraint::deck $cell $corner $context $arc $slew $slews {} $up $partner]
}

# A point whose bracket does not hold or whose search did not close fails the cell, because a
# table must never hold a default.
proc whetau::constraint::point {id figures i} {
    set where "constraint job '$id' point $i"
    if {![whetau::figure $figures bracket_$i $where]} {
        whetau::fail "$where: the bracket does not hold (the loose end must pass and the tight end must fail)"
    }
    if {![whetau::figure $figures store_$i $where]} {
        whetau::fail "$where: Q did not hold the stored value before the measured edge"
    }
    if {![whetau::figure $figures converged_$i $where]} {
        whetau::fail "$where: the search did not close to the tolerance within its step count"
    }
    set values {}
    foreach name {pushout_pass passfail_pass steps fallbacks tcqref} {
        lappend values [whetau::figure $figures ${name}_$i $where]
    }
    return $values
}

# Tables of a cell: the pushout (or disturbance) values under the edge's own name, and the
# pass-fail values, transients and fallbacks of each point under the edge name with a suffix.
# Where a pin is searched through several storing vectors, or under several side states, each
# point takes the larger value, which is the tighter constraint for setup and hold alike. The
# table of each side state is the larger over its vectors (side_tables, with _store naming the
# vector written), and that of each vector is kept with its levels (store_tables). _side names
# the side state written. The transients and fallbacks are those of all searches together.
proc whetau::constraint::collect {cell jobs results} {
    set suffixes {"" _passfail _steps _fallbacks}
    set out {}
    set grid {}
    set sides {}
    set stores {}
    foreach job $jobs {
        set id [dict get $job id]
        set figures [whetau::pool::figures_of $results $job "$cell constraint"]
        set arc [dict get $job arc]
        set key [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
        set side [dict get $job side]
        set store [expr {[dict exists $job store] ? [dict get $job store] : 0}]
        set columns [lrepeat [llength $suffixes] {}]
        for {set i 0} {$i < [llength [dict get $job index_2]]} {incr i} {
            set point [lrange [whetau::constraint::point $id $figures $i] 0 end-1]
            set j 0
            foreach value $point {
                lset columns $j [concat [lindex $columns $j] [list $value]]
                incr j
            }
        }
        foreach suffix $suffixes values $columns {
            dict set grid $key [dict get $arc edge]$suffix@$side@$store [dict get $job row] $values
        }
        dict set sides $key $side [dict get $arc side]
        dict set stores $key [dict get $arc edge] $side $store [expr {[dict exists $arc store] ? [dict get $arc store] : {}}]
        dict set out $key arc [dict remove $arc edge side store]
        dict set out $key kinds [dict get $arc edge] [dict get $arc kind]
        dict set out $key index_1 [dict get $job index_1]
        dict set out $key index_2 [dict get $job index_2]
        dict set out $key [dict get $arc edge]_index_1 [dict get $job index_1]
        dict set out $key [dict get $arc edge]_index_2 [dict get $job index_2]
    }
    dict for {key filled} [whetau::tables $grid] {
        set count [dict size [dict get $sides $key]]
        dict set out $key sides [lmap side [lsort -integer [dict keys [dict get $sides $key]]] {dict get $sides $key $side}]
        foreach edge {rise_constraint fall_constraint} {
            if {![llength [dict keys $filled $edge@*]]} continue
            set per {}
            for {set side 0} {$side < $count} {incr side} {
                if {![dict exists $stores $key $edge $side]} {
                    whetau::fail "$cell [join $key { }] $edge: side state $side has no table"
                }
                set vectors [dict get $stores $key $edge $side]
                set by_store {}
                for {set store 0} {$store < [dict size $vectors]} {incr store} {
                    foreach suffix $suffixes {
                        if {![dict exists $filled $edge$suffix@$side@$store]} {
                            whetau::fail "$cell [join $key { }] $edge: side state $side storing vector $store has no $edge$suffix table"
                        }
                        dict set by_store $suffix $store [dict get $filled $edge$suffix@$side@$store]
                        dict set out $key store_tables $side $store $edge$suffix [dict get $filled $edge$suffix@$side@$store]
                    }
                    dict set out $key store_tables $side $store ${edge}_levels [dict get $vectors $store]
                }
                lassign [whetau::constraint::worst [dict values [dict get $by_store ""]]] values chosen
                foreach suffix $suffixes {
                    set tables [dict values [dict get $by_store $suffix]]
                    if {$suffix in {_steps _fallbacks}} {
                        set table [whetau::constraint::sum $tables]
                    } else {
                        set table [whetau::constraint::pick $tables $chosen]
                    }
                    dict set per $suffix $side $table
                    dict set out $key side_tables $side $edge$suffix $table
                }
                dict set per _store $side $chosen
                dict set out $key side_tables $side ${edge}_store $chosen
            }
            lassign [whetau::constraint::worst [dict values [dict get $per ""]]] values chosen
            foreach suffix [list {*}$suffixes _store] {
                set tables [dict values [dict get $per $suffix]]
                if {$suffix in {_steps _fallbacks}} {
                    dict set out $key $edge$suffix [whetau::constraint::sum $tables]
                } else {
                    dict set out $key $edge$suffix [whetau::constraint::pick $tables $chosen]
                }
            }
            dict set out $key ${edge}_side $chosen
        }
    }
    return $out
}

# Point by point the largest of several tables of one shape: {values indices}, the first of
# equal values kept.
proc whetau::constraint::worst {tables} {
    if {![llength $tables]} {
        whetau::fail "no table to pick the worst from"
    }
    set first [lindex $tables 0]
    set values {}
    set indices {}
    for {set r 0} {$r < [llength $first]} {incr r} {
        set value_row {}
        set index_row {}
        for {set c 0} {$c < [llength [lindex $first $r]]} {incr c} {
            set best ""
            set at 0
            set t 0
            foreach table $tables {
                if {[llength $table] != [llength $first] || [llength [lindex $table $r]] != [llength [lindex $first $r]]} {
                    whetau::fail "side-state tables differ in shape"
                }
                set value [lindex $table $r $c]
                if {![whetau::is_number $value]} {
                    whetau::fail "side-state table holds '$value', not a number"
                }
                if {$best eq "" || $value > $best} {
                    set best $value
                    set at $t
                }
                incr t
            }
            lappend value_row $best
            lappend index_row $at
        }
        lappend values $value_row
        lappend indices $index_row
    }
    return [list $values $indices]
}

# the value of table INDEX at each point
proc whetau::constraint::pick {tables indices} {
    set out {}
    for {set r 0} {$r < [llength $indices]} {incr r} {
        set row {}
        for {set c 0} {$c < [llength [lindex $indices $r]]} {incr c} {
            lappend row [lindex $tables [lindex $indices $r $c] $r $c]
        }
        lappend out $row
    }
    return $out
}

proc whetau::constraint::sum {tables} {
    set out [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        for {set r 0} {$r < [llength $out]} {incr r} {
            for {set c 0} {$c < [llength [lindex $out $r]]} {incr c} {
                lset out $r $c [expr {[lindex $out $r $c] + [lindex $table $r $c]}]
            }
        }
    }
    return $out
}
